* L1 DRIVERS, BIASED AS THE LIBRARY'S FOLLOWERS ARE
* Each input is an npn13G2 follower pulled down by the cell's own 13.5 um rppd to VEE. D and CK are held high.
VDB VCC DB 0
VDNB VCC DNB {vswing}
VCKB VCC CKB 0
VCKNB VCC CKNB {vswing}
XQD VCC DB D VEE npn13G2 Nx=1
XQDN VCC DNB DN VEE npn13G2 Nx=1
XQCK VCC CKB CK VEE npn13G2 Nx=1
XQCKN VCC CKNB CKN VEE npn13G2 Nx=1
XRD D VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRDN DN VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRCK CK VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRCKN CKN VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
