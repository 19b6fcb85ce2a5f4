Stand-in limits deck with one instance of the small cell
VCC VCC 0 3.3
XDUT IN VCC VEE VBIAS LIMITS_X1
.control
tran 1n 4n
.endc
.end
