* Running worst of over, under and stress from rails.inc, kept in worstover, worstunder and
* worststress
if $over gt $worstover
  set worstover = $over
end
if $under gt $worstunder
  set worstunder = $under
end
if $stress gt $worststress
  set worststress = $stress
end
