Digital-operation swing of an npn13G2 current switch at the cells' tail current, biased by BIASREF_X1
.include ../cells/BIASREF_X1/BIASREF_X1.spice
.param vdd=3.3 vswing=0.35
* The 99.7 % points are found by the post script, benches/v_dig.py, from v_dig.dat.

* The corner's npn13G2 multipliers, written beside the sweep for the hand estimate
.csparam vbic_re={vbic_re} vbic_rbx={vbic_rbx} vbic_is={vbic_is} vbic_ibei={vbic_ibei}

* SUPPLIES
VCC VCC 0 {vdd}
VEE VEE 0 0

* VBIAS
XBIAS VBIAS VCC VEE BIASREF_X1

* L2 HIGH LEVEL
* The clock's high level as CMLLAT_X1 takes it: an output follower of a driving cell with its 13.5 um pull-down,
* then the shift follower with the cell's 9 um pull-down under its collector diode.
XQDRIVE VCC VCC L1 VEE npn13G2 Nx=1
XRDRIVE L1 VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XQDIODE VCC VCC CC VEE npn13G2 Nx=1
XQSHIFT CC L1 L2 VEE npn13G2 Nx=1
XRSHIFT L2 VEE VEE rppd w=0.5e-6 l=9e-6 m=1 b=0

* INPUT
* The higher base is held at L2's high level and the lower one is taken |vid| below it, as the clock pair of
* CMLLAT_X1 is driven. The tail's drain then sits where it does in the cell once the switch has steered.
VID VID 0 0
BINL INL 0 V = v(L2) - max(-v(VID), 0)
BINR INR 0 V = v(L2) - max(v(VID), 0)

* CURRENT SWITCH
* The loads hang from one swing above L2's high level, so the conducting device sits at the VCB of 0 V that the
* clock pair of CMLLAT_X1 has under its data pair. From VCC it would run at VCE 1.9 to 2.3 V, past the card's range.
BTOP TOP 0 V = v(L2) + {vswing}
VCL TOP CLS 0
VCR TOP CRS 0
XRL CLS CL VEE rppd w=0.5e-6 l=1.45e-6 m=1 b=0
XRR CRS CR VEE rppd w=0.5e-6 l=1.45e-6 m=1 b=0
XQL CL INL E VEE npn13G2 Nx=1
XQR CR INR E VEE npn13G2 Nx=1
VTAIL E TAIL 0
XMT TAIL VBIAS VEE VEE sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m=1

.option reltol=1e-4

.control
dc VID -0.4 0.4 0.5m

let vid = v(inl) - v(inr)
let i_left = i(vcl)
let i_right = i(vcr)
let i_tail = i(vtail)
let tail_vds = v(tail) - v(vee)
let vbe_left = v(inl) - v(e)
let vce_left = v(cl) - v(e)

* SWEEP AND CARD MULTIPLIERS
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata v_dig.dat vid i_left i_right i_tail tail_vds
echo vbic_re $&vbic_re > v_dig_corner.txt
echo vbic_rbx $&vbic_rbx >> v_dig_corner.txt
echo vbic_is $&vbic_is >> v_dig_corner.txt
echo vbic_ibei $&vbic_ibei >> v_dig_corner.txt

* OPERATING POINT
meas dc tail_vds_v find tail_vds at=0.39
meas dc l2_high_v find v(l2) at=0.39
meas dc vbe_on_v find vbe_left at=0.39
meas dc vce_on_v find vce_left at=0.39
.endc
.end
