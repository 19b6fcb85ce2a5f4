Avalanche current of one npn13G2 at DC, against the formula of benches/limits.py
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ

* Self-heating is off, so the base current changes with VCB only through the card's avalanche term and the Early
* effect. VBE is set for 0.3 mA at VCB = 0.3 V and then held while VCB steps to 2 V.
VB B 0 0.85
VCB C B 0.3
XQ1 C B 0 0 npn13G2 Nx=1 selft=0

.control
foreach celsius -40 27 125
  option temp=$celsius
  alter vcb dc=0.3
  dc vb 0.7 1.0 0.2m
  meas dc vbe find v(b) when i(vcb)=-0.3m
  set vbe = "$&vbe"
  alter vb dc=$vbe
  foreach vcb 0.3 2.0
    alter vcb dc=$vcb
    op
    let ic = @q.xq1.qnpn13g2[ic]
    let ib = @q.xq1.qnpn13g2[ib]
    let vci = v(q.xq1.qnpn13g2#collCI)
    echo point $celsius $vcb $vbe $&ic $&ib $&vci
  end
end
.endc
.end
