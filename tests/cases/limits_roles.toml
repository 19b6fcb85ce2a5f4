[bench.drivers]
in = "@q.xin.qnpn13g2[ie]"

[cells.LIMITS_X1]
XQ1 = {base = "pin"}
XQ2 = {base = "resistor", driver = "XR1"}
XQ3 = {base = "follower", driver = "XQ2"}
XQ4 = {base = "diode"}
