* Stand-in for the kit's npn13G2 model file, with the card values that benches/v_dig.py and benches/limits.py read
.subckt npn13G2 c b e bn
.param Nx=1 selft=1
Qnpn13G2 c b e s1 t npn13G2_NX_vbic m=1
.model npn13G2_NX_vbic npn
+ level = 9
+ tnom = 27
+ pc = 0.558
+ mc = 0.12
+ avc1 = 2.40
+ avc2 = 10.81
+ eaic = 1.12
+ tavc = -0.00188
+ is = '4.81E-17*(Nx*0.25)*vbic_is'
+ nf = 1.018
+ ibei = '1.9E-19*(Nx*0.25)*vbic_ibei'
+ nei = 1.066
+ iben = '4.00E-16*(Nx*0.25)'
+ nen = 2.00
+ re = '7.13E+00*(4/Nx)**1*vbic_re'
+ rbx = '6.93E+00*(4/Nx)**0.95*vbic_rbx'
+ rbi = '2.20E+01*(4/Nx)**0.95*vbic_rbx'
+ rbp = '5.5*(4/Nx)'
+ ea = 1.056
+ eaie = 1.056
+ eane = 1.12
+ xre = -0.42
+ xrb = 0.90
+ xis = 2.30
+ xii = 3.30
+ xin = 3.30
+ tnf = 0.00015
.ends npn13G2

* The five-terminal variant must not be read in place of the four-terminal device.
.subckt npn13G2_5t c b e bn t
Qnpn13G2 c b e s1 t npn13G2_NX_vbic m=1
.model npn13G2_NX_vbic npn
+ level = 9
+ tnom = 27
+ pc = 0.558
+ mc = 0.12
+ avc1 = 2.40
+ avc2 = 10.81
+ eaic = 1.12
+ tavc = -0.00188
+ re = 1
.ends npn13G2_5t
