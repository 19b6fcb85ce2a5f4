CMLDFFR_X1 reset arc, measured by ngspice
* Q is taken high by a rising CK edge at 0.45 ns with D high and R released; D falls at 0.85 ns while CK stays
* high, and R rises at 1.0 ns with a 30 ps (20 to 80 %) edge. Q and QN carry 8 fF each. The R threshold is the
* middle of L1 at VCC = 3.3 V.
.param vdd=3.3
VVCC VCC 0 {vdd}
VVEE VEE 0 0
EFIXVCC FIXVCC VEE VCC VEE 1
XFIXBIAS VBIAS FIXVCC VEE BIASREF_X1
VR R 0 pwl(0 {vdd-0.85} 0.175n {vdd-0.85} 0.225n {vdd-1.2} 0.975n {vdd-1.2} 1.025n {vdd-0.85})
VRN RN 0 pwl(0 {vdd-1.2} 0.175n {vdd-1.2} 0.225n {vdd-0.85} 0.975n {vdd-0.85} 1.025n {vdd-1.2})
VD D 0 pwl(0 {vdd-0.85} 0.825n {vdd-0.85} 0.875n {vdd-1.2})
VDN DN 0 pwl(0 {vdd-1.2} 0.825n {vdd-1.2} 0.875n {vdd-0.85})
VCK CK 0 pwl(0 {vdd-1.2} 0.425n {vdd-1.2} 0.475n {vdd-0.85})
VCKN CKN 0 pwl(0 {vdd-0.85} 0.425n {vdd-0.85} 0.475n {vdd-1.2})
CQ Q 0 8f
CQN QN 0 8f
XDUT D DN CK CKN R RN Q QN VCC VEE VBIAS CMLDFFR_X1
.option klu method=gear reltol=1e-4
.control
tran 5p 1.4n
meas tran q_before find v(q) at=0.96n
meas tran q_after find v(q) at=1.25n
meas tran qn_before find v(qn) at=0.96n
meas tran qn_after find v(qn) at=1.25n
let q_mid = (q_before + q_after) / 2
let qn_mid = (qn_before + qn_after) / 2
let r_mid = 2.275
meas tran reset_q trig v(r) val=$&r_mid rise=1 td=0.9n targ v(q) val=$&q_mid fall=1 td=0.9n
meas tran reset_qn trig v(r) val=$&r_mid rise=1 td=0.9n targ v(qn) val=$&qn_mid rise=1 td=0.9n
print reset_q reset_qn q_before q_after qn_before qn_after
.endc
.end
