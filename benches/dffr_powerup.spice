CMLDFFR_X1 power-up with VCC before VBIAS and R asserted
.include ../cells/CMLDFFR_X1/CMLDFFR_X1.spice
.param vdd=3.465 vswing=0.35 ramp=1n bias_start=110n bias_ramp=1u vbias_end=0.64

* SUPPLIES
VCC VCC 0 pwl(0 0 {ramp} {vdd})
VEE VEE 0 0

* VBIAS
* Held at 0 V by a source for over 100 ns after the ramp, then raised over bias_ramp to about its settled value.
VBIAS VBIAS 0 pwl(0 0 {bias_start} 0 {bias_start + bias_ramp} {vbias_end})

* L1 DRIVERS
* Followers pulled down by the cell's own 13.5 um rppd. D is held high. R is held high until 1.13 us, once VBIAS is
* up, and CK is high but for one low pulse from 1.14 to 1.16 us, so the flop then captures D.
VDB VCC DB 0
VDNB VCC DNB {vswing}
VCKB VCC CKB pwl(0 0 1.14u 0 1.1401u {vswing} 1.16u {vswing} 1.1601u 0)
VCKNB VCC CKNB pwl(0 {vswing} 1.14u {vswing} 1.1401u 0 1.16u 0 1.1601u {vswing})
VRB VCC RB pwl(0 0 1.13u 0 1.1301u {vswing})
VRNB VCC RNB pwl(0 {vswing} 1.13u {vswing} 1.1301u 0)
XQD VCC DB D VEE npn13G2 Nx=1
XQDN VCC DNB DN VEE npn13G2 Nx=1
XQCK VCC CKB CK VEE npn13G2 Nx=1
XQCKN VCC CKNB CKN VEE npn13G2 Nx=1
XQR VCC RB R VEE npn13G2 Nx=1
XQRN VCC RNB RN VEE npn13G2 Nx=1
XRD D VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRDN DN VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRCK CK VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRCKN CKN VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRR R VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRRN RN VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0

* CELL
* benches/limits.py judges every device of this instance over the whole run, as a post step.
XDUT D DN CK CKN R RN Q QN VCC VEE VBIAS CMLDFFR_X1

.option method=gear reltol=1e-4 chgtol=1e-16

.control
save nointernals alli
tran 20p 1.2u 0 1n

* STATE ONCE BIASED
meas tran vbias_end_v find v(vbias) at=1.2u
let q_diff = v(q) - v(qn)
meas tran q_reset_v find q_diff at=1.125u
meas tran q_end_v find q_diff at=1.2u
meas tran rt_unbiased_v find v(xdut.rt) at=100n
meas tran mtail_unbiased_v find v(xdut.mtail) at=100n

* HELD WINDOWS
* Once VBIAS is up: in reset, and after the flop has captured D
echo settled 1.11e-6 1.125e-6 biased_reset > limits_windows.txt
echo settled 1.18e-6 1.2e-6 biased_captured_high >> limits_windows.txt

* WAVEFORMS
set wr_vecnames
set wr_singlescale
wrdata limits.dat all
.endc
.end
