* sa_cross latch split against the bitline split while the cell reads
.param iread=50u
.param tstart=1n
.param swing=0.1
.param cbl=0.3p

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vsae SAE 0 0
Xdut BL BLB SAE DOUT VDD VSS sa_cross
Cdout DOUT 0 10f

* BITLINES BEHIND ONE COLUMN-SELECT DEVICE EACH, PRECHARGED TO VDD/2
Cbl NBL 0 {cbl}
Cblb NBLB 0 {cbl}
Xcol BL VDD NBL VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
Xcolb BLB VDD NBLB VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
.ic v(NBL)={vdd/2} v(NBLB)={vdd/2}

* THE BITCELL'S READ CURRENT DISCHARGES BLB, A READ OF A ONE
Iread NBLB 0 PWL(0 0 {tstart} 0 {tstart+10p} {iread})

* The window follows C dV / I, twice over, with time for the latch to split
.tran 5p {tstart+2*cbl*swing/iread+2n}
.meas tran t_bitline when par('v(NBL)-v(NBLB)')='swing' rise=1
.meas tran t_latch when par('v(xdut.Q)-v(xdut.QB)')='swing' rise=1
.meas tran bitline_ns param='(t_bitline-tstart)*1e9'
.meas tran lag_ns param='(t_latch-t_bitline)*1e9'
.meas tran latch_split_mv find par('1e3*(v(xdut.Q)-v(xdut.QB))') when par('v(NBL)-v(NBLB)')='swing' rise=1

* SENSE-ENABLE DELAY, FROM THE START OF THE READ CURRENT UNTIL Q - QB HOLDS THE SWING
.meas tran latch_ns param='(t_latch-tstart)*1e9'
.end
