* Common modes from 0.1 V to supply - 0.1 V in steps of gridstep, the top end always included.
* It reads the vectors supply and gridstep and leaves the list in the variable grid, which stays
* empty when either is missing or the step is under 10 mV.
set grid = ( )
let gridcount = 0
let gridlevel = 0.1
let gridtop = 0
let gridtop = supply - 0.1
let gridsteps = 0
let gridsteps = floor((gridtop - 0.1) / gridstep + 1e-3)
if gridstep ge 0.01
  while gridcount le gridsteps
    let gridlevel = 0.1 + gridstep * gridcount
    set grid = ( $grid $&gridlevel )
    let gridcount = gridcount + 1
  end
  if gridlevel lt gridtop - 1e-3
    set grid = ( $grid $&gridtop )
  end
end
