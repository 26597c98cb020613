* Running worst of enable, held and spurious from enable.inc, kept in worstenable, worstheld and
* worstspurious
if $enable gt $worstenable
  set worstenable = $enable
end
if $held gt $worstheld
  set worstheld = $held
end
if $spurious gt $worstspurious
  set worstspurious = $spurious
end
