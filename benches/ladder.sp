* rectreg_ladder trim code sweep
* ==============================================================================
* ladder.sp  Feedback ladder swept over all 32 trim codes
* ==============================================================================

* ------------------------------------------------------------------------------
* Rail and ladder
* ------------------------------------------------------------------------------
Vrail    rail     0        {vrail}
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
* Amplifier input device on FB
* ------------------------------------------------------------------------------
Vtail    tail_bias  0      {vrail-0.5}
Rtail    tail_bias  tail   1k
Xinput   0  fb  tail  tail  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=20 nf=1

* ------------------------------------------------------------------------------
* Code sweep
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
  let vrail = v(rail)
  let fb = v(fb)
  wrdata ladder.txt code vrail fb
  set appendwrite
  unset wr_vecnames
  let next = $n + 1
  set n = "$&next"
end
.endc

.end
