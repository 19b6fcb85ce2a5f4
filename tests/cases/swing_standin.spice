* Behavioural stand-ins of the logic cells and BIASREF_X1 for the swing bench. Each memory is a capacitor that a
* voltage-controlled switch ties to its input while the cell is transparent, and holds a level of -1 or +1.
.param lat_swing=0.35 dffr_swing=0.35 dffr_rest=0 c2c_swing=0.35 vbias=0.64
.model standin_pass sw(vt=0.5 vh=0 ron=100 roff=1e12)

* ngspice reads node names without case, so the input bits carry a suffix to keep them off the ports (d_bit, not d).

.subckt CMLLAT_X1 D DN CK CKN Q QN VCC VEE VBIAS

* INPUT BITS
BD d_bit 0 V = 0.5 + 0.5 * tanh((v(D) - v(DN)) / 0.01)
BCK ck_bit 0 V = 0.5 + 0.5 * tanh((v(CK) - v(CKN)) / 0.01)

* MEMORY
BT target 0 V = 2 * v(d_bit) - 1
SM target level ck_bit 0 standin_pass
CM level 0 1p

* The leak sets a held level of -1 at power-up and is too weak to move a held level within a run.
VREST rest 0 -1
RREST level rest 1e9

* COLLECTORS AND FOLLOWERS
BX x VEE V = v(VCC) - v(VEE) - {lat_swing} * (1 - v(level)) / 2
BXN xn VEE V = v(VCC) - v(VEE) - {lat_swing} * (1 + v(level)) / 2
VQ x Q 0.9
VQN xn QN 0.9
VCKL CK ckl 0.8
VCKLN CKN ckln 0.8
.ends

.subckt CMLDFFR_X1 D DN CK CKN R RN Q QN VCC VEE VBIAS

* INPUT BITS
BD d_bit 0 V = 0.5 + 0.5 * tanh((v(D) - v(DN)) / 0.01)
BCK ck_bit 0 V = 0.5 + 0.5 * tanh((v(CK) - v(CKN)) / 0.01)
BR r_bit 0 V = 0.5 + 0.5 * tanh((v(R) - v(RN)) / 0.01)

* MASTER
* With R asserted the master is held at 0, except that with CK low and D high it rests at dffr_rest, as the drawn
* cell does.
BMG master_gate 0 V = 1 - v(ck_bit) * (1 - v(r_bit))
BMR master_reset 0 V = (1 - v(ck_bit)) * v(d_bit) * (1 + {dffr_rest / dffr_swing}) - 1
BMT master_target 0 V = (1 - v(r_bit)) * (2 * v(d_bit) - 1) + v(r_bit) * v(master_reset)
SM master_target master master_gate 0 standin_pass
CM master 0 1p

* SLAVE
BSG slave_gate 0 V = 1 - (1 - v(ck_bit)) * (1 - v(r_bit))
BST slave_target 0 V = (1 - v(r_bit)) * v(master) - v(r_bit)
SS slave_target slave slave_gate 0 standin_pass
CS slave 0 1p

* COLLECTORS AND FOLLOWERS
BMX mx VEE V = v(VCC) - v(VEE) - {dffr_swing} * (1 - v(master)) / 2
BMXN mxn VEE V = v(VCC) - v(VEE) - {dffr_swing} * (1 + v(master)) / 2
VMQ mx mq 0.9
VMQN mxn mqn 0.9
BSX sx VEE V = v(VCC) - v(VEE) - {dffr_swing} * (1 - v(slave)) / 2
BSXN sxn VEE V = v(VCC) - v(VEE) - {dffr_swing} * (1 + v(slave)) / 2
VQ sx Q 0.9
VQN sxn QN 0.9
VCKL CK ckl 0.8
VCKLN CKN ckln 0.8
.ends

.subckt CML2CMOS_X1 A AN Y VCC VEE VBIAS VDD

* CURRENT SWITCH
BA a_bit 0 V = 0.5 + 0.5 * tanh((v(A) - v(AN)) / 0.01)
BC c VEE V = v(VCC) - v(VEE) - {c2c_swing} * (1 - v(a_bit))
BCN cn VEE V = v(VCC) - v(VEE) - {c2c_swing} * v(a_bit)

* FOLLOWERS AND GATE TAPS
VF c f 0.9
VFN cn fn 0.9
EG g VEE f VEE 0.361
EGN gn VEE fn VEE 0.361

* CMOS STAGE
BO o VEE V = v(a_bit) * (v(VDD) - v(VEE))
EY Y VEE o VEE 1
.ends

.subckt BIASREF_X1 VBIAS VCC VEE
VBIAS VBIAS VEE {vbias}
.ends
