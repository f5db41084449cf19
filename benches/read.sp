* sa_cross read bench: a one, then a zero
.param tedge=100p
.param thigh=2.5n
.param t1=5n
.param t2=15n
.param split=0.05

Vdd VDD 0 {vdd}
Vss VSS 0 0
Xdut BL BLB SAE DOUT VDD VSS sa_cross
Cdout DOUT 0 10f

* BITLINES BEHIND ONE COLUMN-SELECT DEVICE EACH
Cbl NBL 0 0.3p
Cblb NBLB 0 0.3p
Xcol BL VDD NBL VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
Xcolb BLB VDD NBLB VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5

* PRESETS, OPEN FROM 0.1 NS BEFORE SAE RISES TO 1 NS AFTER IT FALLS
Vpbl PBL 0 PWL(0 {vdd/2+split} {t1+4n} {vdd/2+split} {t1+4.1n} {vdd/2-split})
Vpblb PBLB 0 PWL(0 {vdd/2-split} {t1+4n} {vdd/2-split} {t1+4.1n} {vdd/2+split})
Vpre PRE 0 PWL(0 1 {t1-0.1n} 1 {t1-0.1n+1p} 0 {t1+thigh+tedge+1n} 0 {t1+thigh+tedge+1n+1p} 1
+ {t2-0.1n} 1 {t2-0.1n+1p} 0 {t2+thigh+tedge+1n} 0 {t2+thigh+tedge+1n+1p} 1)
Sbl NBL PBL PRE 0 preset
Sblb NBLB PBLB PRE 0 preset
.model preset sw vt=0.5 vh=0 ron=1 roff=1e15

* SENSE ENABLE, 100 PS EDGES, 2.5 NS HIGH AT HALF SWING
Vsae SAE 0 PWL(0 0 {t1} 0 {t1+tedge} {vdd} {t1+thigh} {vdd} {t1+thigh+tedge} 0
+ {t2} 0 {t2+tedge} {vdd} {t2+thigh} {vdd} {t2+thigh+tedge} 0)

* A 10 ps step, which lets ngspice take longer steps between the edges: on
* the extracted netlist, nominal, at five corners with both SAE edges, it
* gave every figure within 0.05 % of a 5 ps step in 59 % of the time; on the
* schematic, whose kickback is a shorter spike, the kickback read up to 2.0 %
* low (sa_cross layout study, Simulation and CI time)
.tran 10p {t2+thigh+tedge+3n}

* DELAY, THE LARGER OF BOTH READS
.meas tran sae_rise when v(SAE)='vdd/2' rise=1
.meas tran dout_rise when v(DOUT)='0.9*vdd' rise=1
.meas tran delay_one_ns param='(dout_rise-sae_rise)*1e9'

* A good read of a zero never crosses 10 %, so a last crossing found by
* .meas when would fail and void the run. The last time sample with DOUT
* above 10 % is taken instead, and none gives zero.
.meas tran sae_rise2 when v(SAE)='vdd/2' rise=2
.meas tran dout_last_high max par('v(DOUT) > 0.1*vdd ? time : 0') from='t2' to='t2+thigh+tedge+1n'
.meas tran delay_zero_ns param='dout_last_high > sae_rise2 ? (dout_last_high-sae_rise2)*1e9 : 0'
* ngspice prints max() of a failed measure as 1 instead of failing, so
* the larger read is picked with a conditional
.meas tran delay_ns param='delay_one_ns > delay_zero_ns ? delay_one_ns : delay_zero_ns'

* KICKBACK, FROM SAE RISE UNTIL SAE FALLS, BOTH READS
.meas tran bl_start1 find v(NBL) at='t1'
.meas tran bl_high1 max v(NBL) from='t1' to='t1+thigh'
.meas tran bl_low1 min v(NBL) from='t1' to='t1+thigh'
.meas tran blb_start1 find v(NBLB) at='t1'
.meas tran blb_high1 max v(NBLB) from='t1' to='t1+thigh'
.meas tran blb_low1 min v(NBLB) from='t1' to='t1+thigh'
.meas tran bl_start2 find v(NBL) at='t2'
.meas tran bl_high2 max v(NBL) from='t2' to='t2+thigh'
.meas tran bl_low2 min v(NBL) from='t2' to='t2+thigh'
.meas tran blb_start2 find v(NBLB) at='t2'
.meas tran blb_high2 max v(NBLB) from='t2' to='t2+thigh'
.meas tran blb_low2 min v(NBLB) from='t2' to='t2+thigh'
.meas tran kick_bl_mv param='1e3*(max(bl_high1-bl_start1, bl_high2-bl_start2) > max(bl_start1-bl_low1, bl_start2-bl_low2) ? max(bl_high1-bl_start1, bl_high2-bl_start2) : (0-max(bl_start1-bl_low1, bl_start2-bl_low2)))'
.meas tran kick_blb_mv param='1e3*(max(blb_high1-blb_start1, blb_high2-blb_start2) > max(blb_start1-blb_low1, blb_start2-blb_low2) ? max(blb_high1-blb_start1, blb_high2-blb_start2) : (0-max(blb_start1-blb_low1, blb_start2-blb_low2)))'
.meas tran kickback_mv param='max(abs(kick_bl_mv), abs(kick_blb_mv))'

* ENERGY FROM SAE RISE TO 2 NS AFTER SAE FALLS, LARGER READ
.meas tran charge1 integ i(Vdd) from='t1' to='t1+thigh+tedge+2n'
.meas tran charge2 integ i(Vdd) from='t2' to='t2+thigh+tedge+2n'
.meas tran energy_pj param='-min(charge1, charge2)*vdd*1e12'

* DOUT STAYS LOW IN THE READ OF A ZERO
.meas tran dout_peak max par('abs(v(DOUT))') from='t2' to='t2+thigh+tedge'
.meas tran glitch_pct param='100*dout_peak/vdd'

* RESET, FROM SAE FALL UNTIL THE PRESETS CLOSE, BOTH READS
.meas tran bl_reset1 find v(NBL) at='t1+thigh'
.meas tran bl_reset_high1 max v(NBL) from='t1+thigh' to='t1+thigh+tedge+1n'
.meas tran bl_reset_low1 min v(NBL) from='t1+thigh' to='t1+thigh+tedge+1n'
.meas tran blb_reset1 find v(NBLB) at='t1+thigh'
.meas tran blb_reset_high1 max v(NBLB) from='t1+thigh' to='t1+thigh+tedge+1n'
.meas tran blb_reset_low1 min v(NBLB) from='t1+thigh' to='t1+thigh+tedge+1n'
.meas tran bl_reset2 find v(NBL) at='t2+thigh'
.meas tran bl_reset_high2 max v(NBL) from='t2+thigh' to='t2+thigh+tedge+1n'
.meas tran bl_reset_low2 min v(NBL) from='t2+thigh' to='t2+thigh+tedge+1n'
.meas tran blb_reset2 find v(NBLB) at='t2+thigh'
.meas tran blb_reset_high2 max v(NBLB) from='t2+thigh' to='t2+thigh+tedge+1n'
.meas tran blb_reset_low2 min v(NBLB) from='t2+thigh' to='t2+thigh+tedge+1n'
.meas tran reset_mv param='1e3*max(max(max(bl_reset_high1-bl_reset1, bl_reset1-bl_reset_low1), max(blb_reset_high1-blb_reset1, blb_reset1-blb_reset_low1)), max(max(bl_reset_high2-bl_reset2, bl_reset2-bl_reset_low2), max(blb_reset_high2-blb_reset2, blb_reset2-blb_reset_low2)))'
.end
