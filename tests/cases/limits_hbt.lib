* Stand-in for the kit's npn13G2 model file, with the card values that benches/limits.py reads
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
+ rth = '1*selft*3.26E+03*(4/Nx)**0.9'
.ends npn13G2

* The five-terminal variant must not be read in place of the four-terminal device.
.subckt npn13G2_5t c b e bn t
Qnpn13G2 c b e s1 t npn13G2_NX_vbic m=1
.model npn13G2_NX_vbic npn
+ level = 9
+ tnom = 27
+ pc = 0.558
+ mc = 0.12
+ avc1 = 0
+ avc2 = 10.81
+ eaic = 1.12
+ tavc = -0.00188
.ends npn13G2_5t
