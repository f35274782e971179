# Two-stage Miller op-amp test buffer (design/opamp/opamp.sch).  Built by src/twnotch/magic.py
# (`twnotch layout opamp`), which sets ::TWLIB, ::TW_OUT and ::TW_NETLIST(opamp).
# Rows bottom to top; "D" = dummy (poly-only) finger.
source $::TWLIB
tw::read_netlist $::TW_NETLIST(opamp) opamp
tw::begin opamp
# NMOS: current-mirror load MM3/MM4 (two fingers each, common centroid ABBA: the mirror sets the
# op-amp's offset like its input pairs), the second
# stage MM6 (20 fingers), the power-down pull-downs and the enable inverter's NMOS
tw::mos_row n vss {
    {nload  {D MM3 MM4 MM4 MM3 D}}
    {stage2 {D MM6 MM6 MM6 MM6 MM6 MM6 MM6 MM6 MM6 MM6 MM6 MM6 MM6 MM6 MM6 MM6 MM6 MM6 MM6 MM6 D}}
    {pdn    {MMpd2 MMpd3}}
    {inv_n  {MMi2}}
}
# NMOS input pair (complementary input, bulk = vss): common centroid ABBA (MM9 = A, MM10 = B),
# and its tail MM11 beside the bias diode MMnb
tw::mos_row n vss {
    {npair  {D MM9 MM10 MM10 MM9 D}}
    {nbias  {D MMnb MM11 D}}
}
# PMOS input pair in its own n-well tied to the tail: common centroid ABBA (MM1 = A, MM2 = B)
tw::mos_row p tail {
    {pair   {D MM1 MM2 MM2 MM1 D}}
}
# PMOS bias mirror: MM8 (diode) in the middle, the tail source MM5 around it, the output
# source MM7 (20 fingers) split evenly on both sides; "|" breaks the diffusion on both sides of
# MM8 (its drain shares with neither neighbour), so the breaks, too, are symmetric
tw::mos_row p vdd {
    {pmir   {D MM7 MM7 MM7 MM7 MM7 MM7 MM7 MM7 MM7 MM7 MM5 | MM8 | MM5 MM7 MM7 MM7 MM7 MM7 MM7 MM7 MM7 MM7 MM7 D}}
    {pdp    {MMpd1 MMi1}}
}
# PMOS mirrors that fold the NMOS pair's drain currents into the NMOS load (MMpa -> MMpb into d1,
# MMpc -> MMpd into n1), two fingers each, nested about one centre (A C B D D B C A): each mirror
# (pa/pb, pc/pd) and each side (pa/pc, pb/pd) is common-centroid; and the NMOS-bias source MM12
tw::mos_row p vdd {
    {pfold  {D MMpa MMpc MMpb MMpd MMpd MMpb MMpc MMpa D}}
    {pbias  {D MM12 D}}
}
tw::res_row {RRz}
tw::cap_row {CCc}
tw::finish $tw::ports
tw::write_fingers [file join $::TW_OUT opamp_fingers.txt]
save opamp
