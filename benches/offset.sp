* sa_cross input offset search
.param split=0
.param tedge=100p
.param thigh=2.5n
.param tsense=1n

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vbl BL 0 {vdd/2+split/2}
Vblb BLB 0 {vdd/2-split/2}
Vsae SAE 0 PWL(0 0 {tsense} 0 {tsense+tedge} {vdd} {tsense+thigh} {vdd} {tsense+thigh+tedge} 0)
Xdut BL BLB SAE DOUT VDD VSS sa_cross
Cdout DOUT 0 10f

.control
* One trial is a reset and one enable pulse; the decision is DOUT just
* before SAE falls. The search widens from +-50 mV by doubling up to
* +-VDD/2, then bisects to 0.1 mV. Results are kept in set variables,
* because each trial opens a new plot.
* Each trial steps at 50 ps at most, not 10 ps: on the extracted sa_cross at
* ss_125C_2v97 and ff_125C_3v63, 40 samples at both SAE edges gave every
* 3-sigma bound within 0.1 mV of the 10 ps step in about 60 % of the time
* (sa_cross layout study, Simulation and CI time).
set span = 0.05
set bracketed = 0
set widest = 0
while $bracketed = 0
  alterparam split = $span
  reset
  tran 50p 3.55n
  meas tran decide_high find v(DOUT) at=3.5n
  let limit = v(VDD)[0] / 2
  let high_one = decide_high gt limit
  set high_one = "$&high_one"
  set limit = "$&limit"
  alterparam split = -$span
  reset
  tran 50p 3.55n
  meas tran decide_low find v(DOUT) at=3.5n
  let low_one = decide_low gt $limit
  set low_one = "$&low_one"
  if $high_one ne $low_one
    set bracketed = 1
  else
    if $widest = 1
      set bracketed = -1
    else
      let wider = 2 * $span
      if wider ge $limit
        let wider = $limit
        set widest = 1
      end
      set span = "$&wider"
    end
  end
end

if $bracketed = 1
  set low = -$span
  set high = $span
  set low_decision = $low_one
  set searching = 1
  while $searching = 1
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam split = $middle
    reset
    tran 50p 3.55n
    meas tran decide_middle find v(DOUT) at=3.5n
    let middle_one = decide_middle gt $limit
    if middle_one = $low_decision
      set low = $middle
    else
      set high = $middle
    end
    let gap = $high - $low
    if gap le 1e-4
      set searching = 0
    end
  end
  let offset_mv = 1e3 * ($low + $high) / 2
  echo "offset_mv = $&offset_mv"
else
  echo "offset search: no decision flip within +-VDD/2, so no figure"
end
.endc
.end
