* rectreg_ladder trim code sweep and rail step
* ==============================================================================
* ladder.sp  Feedback ladder over all trim codes and a rail step
* ==============================================================================

* ------------------------------------------------------------------------------
* Rail and ladder
* ------------------------------------------------------------------------------
Vrail    rail_dc  0        {vrail}
Vjump    rail     rail_dc  PULSE(0 0 0.5u 2n 2n 1u 10u)
Rrail    rail     vdd      10

Xdut     vdd  fb  0  trim0 trim1 trim2 trim3 trim4  rectreg_ladder

* ------------------------------------------------------------------------------
* Trim pins, tied through 10k
* ------------------------------------------------------------------------------
Vtrim0   drive0   0        dc 0
Vtrim1   drive1   0        dc 0
Vtrim2   drive2   0        dc 0
Vtrim3   drive3   0        dc 0
Vtrim4   drive4   0        dc 0
Rtrim0   drive0   trim0    10k
Rtrim1   drive1   trim1    10k
Rtrim2   drive2   trim2    10k
Rtrim3   drive3   trim3    10k
Rtrim4   drive4   trim4    10k

* ------------------------------------------------------------------------------
* Amplifier on FB
* ------------------------------------------------------------------------------
Vref     ref      0        1.2
Rref     ref      inn      1k
Ibias    vdd      abias    2u
Xamp     fb  inn  vctrl  skip  vdd  0  abias  rectreg_amplifier
Cskip    skip     0        20f

* ------------------------------------------------------------------------------
* Code sweep, then a 10 mV rail step at mid-code
* ------------------------------------------------------------------------------
* The trim drive level is read back from the rail node because .param values
* are not visible inside .control.
.control
set wr_singlescale
set wr_vecnames
op
let level = v(rail)
set high = "$&level"

set n = 0
repeat 32
  let rest = $n
  let bit = 0
  while bit < 5
    let drive = (rest - 2*floor(rest/2)) * $high
    alter vtrim$&bit dc = $&drive
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  op
  let code = $n
  let vrail = v(vdd)
  let fb = v(fb)
  wrdata ladder.txt code vrail fb
  set appendwrite
  unset wr_vecnames
  let next = $n + 1
  set n = "$&next"
end

unset appendwrite
set wr_vecnames
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter @Vjump[pulse] = [ 0 10m 0.5u 2n 2n 1u 10u ]
tran 0.5n 1.5u
wrdata ladder_step.txt v(vdd) v(fb)
.endc

.end
