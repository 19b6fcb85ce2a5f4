* A stand-in CMLDFFR_X1 whose inner nodes are set by sources, so that a bench's figures are known beforehand.
* Q - QN holds one value around each moment that dffr_op reads: 3.9, 4.9, 7.9, 8.9, 9.9, 10.9, 12.95 and 13.9 ns.
.param q1=-0.7 q2=-0.7 q3=0.35 q4=0.35 q5=-0.35 q6=-0.35 q7=-0.7 q8=-0.7
.param m1=0.35 m2=0.35 m3=0.35 m4=0.35 s1=0.35 s2=0.35 s3=0.35 s4=0.35 ck1=0.34 ck2=0.34
.param sup_reset=3.6m sup_run=3.7m pin_high=0 pin_low=0 vce7=0.6 vce8=0.6 vce27=0.6 vce28=0.6

.subckt CMLDFFR_X1 D DN CK CKN R RN Q QN VCC VEE VBIAS

* OUTPUTS
VQN QN VEE 2.3
VQ Q QN pwl(0 {q1} 4.4n {q1} 4.41n {q2} 6n {q2} 6.01n {q3} 8.4n {q3} 8.41n {q4} 9.4n {q4} 9.41n {q5} 10.4n {q5}
+ 10.41n {q6} 12.5n {q6} 12.51n {q7} 13.4n {q7} 13.41n {q8})
VMQN mqn VEE 2.3
VMQ mq mqn 0

* LOADS AND SHIFTED CLOCK
VMXN mxn VEE 3.0
VMX mx mxn pwl(0 {m1} 8.4n {m1} 8.41n {m2} 9.4n {m2} 9.41n {m3} 10.4n {m3} 10.41n {m4})
VSXN sxn VEE 3.0
VSX sx sxn pwl(0 {s1} 8.4n {s1} 8.41n {s2} 9.4n {s2} 9.41n {s3} 10.4n {s3} 10.41n {s4})
VCKLN ckln VEE 1.3
VCKL ckl ckln pwl(0 {ck1} 8.4n {ck1} 8.41n {ck2})
VRT rt VEE 0.6
VMTAIL mtail VEE 0.8

* FOLLOWER COLLECTORS
VMQC mqc mq {vce7}
VMQNC mqnc mqn {vce8}
VQC qc Q {vce27}
VQNC qnc QN {vce28}

* SUPPLY AND CK PIN
ISUP VCC VEE pwl(0 {sup_reset} 6n {sup_reset} 6.01n {sup_run})
ICK CK VEE pwl(0 {pin_high} 8.4n {pin_high} 8.41n {pin_low})
.ends
