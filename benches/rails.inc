* Excursions beyond the rails and the largest voltage across any device, for a control block.
* It reads the variables nets (the nodes to check against the rails) and pairs (the two terminal
* nodes of each device, two by two), the vector tfinal (where the transient should have ended),
* and a transient that saved every node of both lists, with nodes vdd and vss on the rails. It
* leaves over and under, the largest excursion in mV above v(vdd) and below v(vss) (0 when every
* node stays inside), stress, the largest voltage in V between the two nodes of any pair, and the
* nodes where each was found. All three are 999 when a node was not saved, the pairs do not come
* in twos or the transient ended early.

set over = 0
set under = 0
set stress = 0
set overnet = none
set undernet = none
set stresspair = none

* Transient to its end
let lastpoint = time[length(time) - 1]
if lastpoint lt 0.999 * tfinal
  set over = 999
  set under = 999
  set stress = 999
end

* Every node against both rails
foreach node $nets
  let reach = 0
  let reach = length(v($node))
  if reach eq 0
    set over = 999
    set under = 999
    set overnet = $node
    set undernet = $node
  end
  if reach gt 0
    let peak = 1e3 * vecmax(v($node) - v(vdd))
    let dip = 1e3 * vecmax(v(vss) - v($node))
    if (peak gt $over) & ($over lt 999)
      set over = $&peak
      set overnet = $node
    end
    if (dip gt $under) & ($under lt 999)
      set under = $&dip
      set undernet = $node
    end
  end
end

* Every device across its terminals
let pairtotal = $#pairs
if pairtotal ne 2 * floor(pairtotal / 2)
  set stress = 999
end
let pairindex = 1
while pairindex lt pairtotal
  let pairnext = pairindex + 1
  set first = $pairs[$&pairindex]
  set second = $pairs[$&pairnext]
  let reach = 0
  let reach = length(v($first))
  let reachsecond = 0
  let reachsecond = length(v($second))
  if (reach eq 0) | (reachsecond eq 0)
    set stress = 999
    set stresspair = "$first $second"
  end
  if (reach gt 0) & (reachsecond gt 0)
    let swing = vecmax(abs(v($first) - v($second)))
    if (swing gt $stress) & ($stress lt 999)
      set stress = $&swing
      set stresspair = "$first $second"
    end
  end
  let pairindex = pairindex + 2
end
