Spread sentinel: VBE, tail-source and load currents of sixteen equal devices in one sample
.include ../cells/BIASREF_X1/BIASREF_X1.spice
.param vdd=3.3 iemitter=0.4m vtail=0.85 vload=0.35

* SUPPLIES
VCC VCC 0 {vdd}

* VBIAS
XBIAS VBIAS VCC 0 BIASREF_X1

* NPN13G2 SET
* Diode-connected, each fed the current of a stacked CMLLAT_X1 device, so VBE reads the area factor.
IQ1 VCC B1 {iemitter}
XQ1 B1 B1 0 0 npn13G2 Nx=1
IQ2 VCC B2 {iemitter}
XQ2 B2 B2 0 0 npn13G2 Nx=1
IQ3 VCC B3 {iemitter}
XQ3 B3 B3 0 0 npn13G2 Nx=1
IQ4 VCC B4 {iemitter}
XQ4 B4 B4 0 0 npn13G2 Nx=1
IQ5 VCC B5 {iemitter}
XQ5 B5 B5 0 0 npn13G2 Nx=1
IQ6 VCC B6 {iemitter}
XQ6 B6 B6 0 0 npn13G2 Nx=1
IQ7 VCC B7 {iemitter}
XQ7 B7 B7 0 0 npn13G2 Nx=1
IQ8 VCC B8 {iemitter}
XQ8 B8 B8 0 0 npn13G2 Nx=1
IQ9 VCC B9 {iemitter}
XQ9 B9 B9 0 0 npn13G2 Nx=1
IQ10 VCC B10 {iemitter}
XQ10 B10 B10 0 0 npn13G2 Nx=1
IQ11 VCC B11 {iemitter}
XQ11 B11 B11 0 0 npn13G2 Nx=1
IQ12 VCC B12 {iemitter}
XQ12 B12 B12 0 0 npn13G2 Nx=1
IQ13 VCC B13 {iemitter}
XQ13 B13 B13 0 0 npn13G2 Nx=1
IQ14 VCC B14 {iemitter}
XQ14 B14 B14 0 0 npn13G2 Nx=1
IQ15 VCC B15 {iemitter}
XQ15 B15 B15 0 0 npn13G2 Nx=1
IQ16 VCC B16 {iemitter}
XQ16 B16 B16 0 0 npn13G2 Nx=1

* TAIL SOURCE SET
* Copies of the CMLLAT_X1 tail XM1 on VBIAS. Each drain is held through its own 0 V source at 0.85 V, about
* VCC - 3 VBE, as in row biasref_r5_tail_copy.
VTAIL DRAIN 0 {vtail}
VM1 DRAIN D1 0
XM1 D1 VBIAS 0 0 sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m=1
VM2 DRAIN D2 0
XM2 D2 VBIAS 0 0 sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m=1
VM3 DRAIN D3 0
XM3 D3 VBIAS 0 0 sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m=1
VM4 DRAIN D4 0
XM4 D4 VBIAS 0 0 sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m=1
VM5 DRAIN D5 0
XM5 D5 VBIAS 0 0 sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m=1
VM6 DRAIN D6 0
XM6 D6 VBIAS 0 0 sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m=1
VM7 DRAIN D7 0
XM7 D7 VBIAS 0 0 sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m=1
VM8 DRAIN D8 0
XM8 D8 VBIAS 0 0 sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m=1
VM9 DRAIN D9 0
XM9 D9 VBIAS 0 0 sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m=1
VM10 DRAIN D10 0
XM10 D10 VBIAS 0 0 sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m=1
VM11 DRAIN D11 0
XM11 D11 VBIAS 0 0 sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m=1
VM12 DRAIN D12 0
XM12 D12 VBIAS 0 0 sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m=1
VM13 DRAIN D13 0
XM13 D13 VBIAS 0 0 sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m=1
VM14 DRAIN D14 0
XM14 D14 VBIAS 0 0 sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m=1
VM15 DRAIN D15 0
XM15 D15 VBIAS 0 0 sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m=1
VM16 DRAIN D16 0
XM16 D16 VBIAS 0 0 sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m=1

* LOAD SET
* Copies of the CMLLAT_X1 load XR1, each across the swing through its own 0 V source
VLOAD LOAD 0 {vload}
VR1 LOAD R1 0
XR1 R1 0 0 rppd w=0.5e-6 l=1.45e-6 m=1 b=0
VR2 LOAD R2 0
XR2 R2 0 0 rppd w=0.5e-6 l=1.45e-6 m=1 b=0
VR3 LOAD R3 0
XR3 R3 0 0 rppd w=0.5e-6 l=1.45e-6 m=1 b=0
VR4 LOAD R4 0
XR4 R4 0 0 rppd w=0.5e-6 l=1.45e-6 m=1 b=0
VR5 LOAD R5 0
XR5 R5 0 0 rppd w=0.5e-6 l=1.45e-6 m=1 b=0
VR6 LOAD R6 0
XR6 R6 0 0 rppd w=0.5e-6 l=1.45e-6 m=1 b=0
VR7 LOAD R7 0
XR7 R7 0 0 rppd w=0.5e-6 l=1.45e-6 m=1 b=0
VR8 LOAD R8 0
XR8 R8 0 0 rppd w=0.5e-6 l=1.45e-6 m=1 b=0
VR9 LOAD R9 0
XR9 R9 0 0 rppd w=0.5e-6 l=1.45e-6 m=1 b=0
VR10 LOAD R10 0
XR10 R10 0 0 rppd w=0.5e-6 l=1.45e-6 m=1 b=0
VR11 LOAD R11 0
XR11 R11 0 0 rppd w=0.5e-6 l=1.45e-6 m=1 b=0
VR12 LOAD R12 0
XR12 R12 0 0 rppd w=0.5e-6 l=1.45e-6 m=1 b=0
VR13 LOAD R13 0
XR13 R13 0 0 rppd w=0.5e-6 l=1.45e-6 m=1 b=0
VR14 LOAD R14 0
XR14 R14 0 0 rppd w=0.5e-6 l=1.45e-6 m=1 b=0
VR15 LOAD R15 0
XR15 R15 0 0 rppd w=0.5e-6 l=1.45e-6 m=1 b=0
VR16 LOAD R16 0
XR16 R16 0 0 rppd w=0.5e-6 l=1.45e-6 m=1 b=0

.control
op

* Each sum names all sixteen devices in one expression, so that a missing vector leaves no figure. A device more
* than 100 mV or 20 % from the mean of its set (open, unconnected) shows no mismatch, so its set's flag is 0 and
* the figure, divided by it, is left unset.

* VBE
let vbe_mean = (v(b1) + v(b2) + v(b3) + v(b4)
+ + v(b5) + v(b6) + v(b7) + v(b8)
+ + v(b9) + v(b10) + v(b11) + v(b12)
+ + v(b13) + v(b14) + v(b15) + v(b16)) / 16
let vbe_var = ((v(b1) - vbe_mean)^2 + (v(b2) - vbe_mean)^2 + (v(b3) - vbe_mean)^2 + (v(b4) - vbe_mean)^2
+ + (v(b5) - vbe_mean)^2 + (v(b6) - vbe_mean)^2 + (v(b7) - vbe_mean)^2 + (v(b8) - vbe_mean)^2
+ + (v(b9) - vbe_mean)^2 + (v(b10) - vbe_mean)^2 + (v(b11) - vbe_mean)^2 + (v(b12) - vbe_mean)^2
+ + (v(b13) - vbe_mean)^2 + (v(b14) - vbe_mean)^2 + (v(b15) - vbe_mean)^2 + (v(b16) - vbe_mean)^2) / 15
let vbe_held = (abs(v(b1) - vbe_mean) lt 0.1) * (abs(v(b2) - vbe_mean) lt 0.1) * (abs(v(b3) - vbe_mean) lt 0.1) * (abs(v(b4) - vbe_mean) lt 0.1)
+ * (abs(v(b5) - vbe_mean) lt 0.1) * (abs(v(b6) - vbe_mean) lt 0.1) * (abs(v(b7) - vbe_mean) lt 0.1) * (abs(v(b8) - vbe_mean) lt 0.1)
+ * (abs(v(b9) - vbe_mean) lt 0.1) * (abs(v(b10) - vbe_mean) lt 0.1) * (abs(v(b11) - vbe_mean) lt 0.1) * (abs(v(b12) - vbe_mean) lt 0.1)
+ * (abs(v(b13) - vbe_mean) lt 0.1) * (abs(v(b14) - vbe_mean) lt 0.1) * (abs(v(b15) - vbe_mean) lt 0.1) * (abs(v(b16) - vbe_mean) lt 0.1)
let vbe_spread_mv = 1000 * sqrt(vbe_var) / vbe_held
let vbe_mean_v = vbe_mean

* TAIL SOURCES
let nmos_mean = (i(vm1) + i(vm2) + i(vm3) + i(vm4)
+ + i(vm5) + i(vm6) + i(vm7) + i(vm8)
+ + i(vm9) + i(vm10) + i(vm11) + i(vm12)
+ + i(vm13) + i(vm14) + i(vm15) + i(vm16)) / 16
let nmos_var = ((i(vm1) - nmos_mean)^2 + (i(vm2) - nmos_mean)^2 + (i(vm3) - nmos_mean)^2 + (i(vm4) - nmos_mean)^2
+ + (i(vm5) - nmos_mean)^2 + (i(vm6) - nmos_mean)^2 + (i(vm7) - nmos_mean)^2 + (i(vm8) - nmos_mean)^2
+ + (i(vm9) - nmos_mean)^2 + (i(vm10) - nmos_mean)^2 + (i(vm11) - nmos_mean)^2 + (i(vm12) - nmos_mean)^2
+ + (i(vm13) - nmos_mean)^2 + (i(vm14) - nmos_mean)^2 + (i(vm15) - nmos_mean)^2 + (i(vm16) - nmos_mean)^2) / 15
let nmos_held = (abs(i(vm1) - nmos_mean) lt 0.2 * nmos_mean) * (abs(i(vm2) - nmos_mean) lt 0.2 * nmos_mean) * (abs(i(vm3) - nmos_mean) lt 0.2 * nmos_mean) * (abs(i(vm4) - nmos_mean) lt 0.2 * nmos_mean)
+ * (abs(i(vm5) - nmos_mean) lt 0.2 * nmos_mean) * (abs(i(vm6) - nmos_mean) lt 0.2 * nmos_mean) * (abs(i(vm7) - nmos_mean) lt 0.2 * nmos_mean) * (abs(i(vm8) - nmos_mean) lt 0.2 * nmos_mean)
+ * (abs(i(vm9) - nmos_mean) lt 0.2 * nmos_mean) * (abs(i(vm10) - nmos_mean) lt 0.2 * nmos_mean) * (abs(i(vm11) - nmos_mean) lt 0.2 * nmos_mean) * (abs(i(vm12) - nmos_mean) lt 0.2 * nmos_mean)
+ * (abs(i(vm13) - nmos_mean) lt 0.2 * nmos_mean) * (abs(i(vm14) - nmos_mean) lt 0.2 * nmos_mean) * (abs(i(vm15) - nmos_mean) lt 0.2 * nmos_mean) * (abs(i(vm16) - nmos_mean) lt 0.2 * nmos_mean)
let nmos_spread_pct = 100 * sqrt(nmos_var) / nmos_mean / nmos_held
let nmos_mean_ua = 1e6 * nmos_mean

* LOADS
let rppd_mean = (i(vr1) + i(vr2) + i(vr3) + i(vr4)
+ + i(vr5) + i(vr6) + i(vr7) + i(vr8)
+ + i(vr9) + i(vr10) + i(vr11) + i(vr12)
+ + i(vr13) + i(vr14) + i(vr15) + i(vr16)) / 16
let rppd_var = ((i(vr1) - rppd_mean)^2 + (i(vr2) - rppd_mean)^2 + (i(vr3) - rppd_mean)^2 + (i(vr4) - rppd_mean)^2
+ + (i(vr5) - rppd_mean)^2 + (i(vr6) - rppd_mean)^2 + (i(vr7) - rppd_mean)^2 + (i(vr8) - rppd_mean)^2
+ + (i(vr9) - rppd_mean)^2 + (i(vr10) - rppd_mean)^2 + (i(vr11) - rppd_mean)^2 + (i(vr12) - rppd_mean)^2
+ + (i(vr13) - rppd_mean)^2 + (i(vr14) - rppd_mean)^2 + (i(vr15) - rppd_mean)^2 + (i(vr16) - rppd_mean)^2) / 15
let rppd_held = (abs(i(vr1) - rppd_mean) lt 0.2 * rppd_mean) * (abs(i(vr2) - rppd_mean) lt 0.2 * rppd_mean) * (abs(i(vr3) - rppd_mean) lt 0.2 * rppd_mean) * (abs(i(vr4) - rppd_mean) lt 0.2 * rppd_mean)
+ * (abs(i(vr5) - rppd_mean) lt 0.2 * rppd_mean) * (abs(i(vr6) - rppd_mean) lt 0.2 * rppd_mean) * (abs(i(vr7) - rppd_mean) lt 0.2 * rppd_mean) * (abs(i(vr8) - rppd_mean) lt 0.2 * rppd_mean)
+ * (abs(i(vr9) - rppd_mean) lt 0.2 * rppd_mean) * (abs(i(vr10) - rppd_mean) lt 0.2 * rppd_mean) * (abs(i(vr11) - rppd_mean) lt 0.2 * rppd_mean) * (abs(i(vr12) - rppd_mean) lt 0.2 * rppd_mean)
+ * (abs(i(vr13) - rppd_mean) lt 0.2 * rppd_mean) * (abs(i(vr14) - rppd_mean) lt 0.2 * rppd_mean) * (abs(i(vr15) - rppd_mean) lt 0.2 * rppd_mean) * (abs(i(vr16) - rppd_mean) lt 0.2 * rppd_mean)
let rppd_spread_pct = 100 * sqrt(rppd_var) / rppd_mean / rppd_held
let rppd_mean_ua = 1e6 * rppd_mean
let vbias_v = v(vbias)

print vbe_spread_mv vbe_mean_v
print nmos_spread_pct nmos_mean_ua
print rppd_spread_pct rppd_mean_ua
print vbias_v
.endc
.end
