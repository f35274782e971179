* Open-loop DC gain and supply current of the OTA (design/ota/ota.sch).
* The OTA under test (own supply VDDO, so its current is measured alone) has inn at the
* replica-drain target ktd x VDD (the LNA's tail node level) and inp = inn + vid; vid is swept. Its
* output is loaded by the gate of a copy of the negative-Gm tail (lna_core Mt, 5x the replica). The
* gain is read where the output equals the closed-loop vtail of the same corner, given by a reference
* replica loop (XREF, iset) in the same deck.
.param ktd=0.58
VDD vdd 0 {vdd}
VDDO vddo 0 {vdd}
VCM cm 0 {vdd*ktd}
VID inp cm dc 0
XO vddo 0 inp cm out ota
XLOAD td out 0 0 sg13_lv_nmos w=40u l=0.5u ng=10 m=1
ETD td 0 vdd 0 {ktd}
IREF iref 0 {iset}
XREF vdd 0 iref vtail td2 replica_loop
XTAIL2 td2 vtail 0 0 sg13_lv_nmos w=40u l=0.5u ng=10 m=1
ETD2 td2 0 vdd 0 {ktd}
.control
save v(out) v(vtail) i(vddo) v(inp) v(cm)
op
let iota = -i(vddo)
write ol_op.raw iota v(vtail)
if $short = 1
  dc vid -3m 3m 25u
else
  dc vid -3m 3m 5u
end
let vid = v(inp) - v(cm)
write ol_dc.raw v(out) vid v(vtail)
.endc
