# Folded-cascode OTA (design/ota/ota.sch) and its replica loop (design/ota/replica_loop.sch).
# Built by src/twnotch/magic.py (`twnotch layout ota`), which sets ::TWLIB, ::TW_OUT and
# ::TW_NETLIST(<cell>) (the xschem LVS netlists).  Rows bottom to top; "D" = dummy finger.
source $::TWLIB

# ---------------------------------------------------------------- cell ota
tw::read_netlist $::TW_NETLIST(ota) ota
tw::begin ota
# NMOS: input pair, common centroid ABBA ABBA (M1 = A, M2 = B) with dummies at both ends;
# the nb mirror (MB0 diode, MT tail x2, MB1, MB2) with the tail's two fingers around the diode
# ("|": diffusion breaks on both sides of MB0, whose drain shares with no neighbour).
tw::mos_row n vss {
    {pair   {D MM1 MM2 MM2 MM1 MM1 MM2 MM2 MM1 D}}
    {nbmir  {D MMB1 MMT | MMB0 | MMT MMB2 D}}
}
# NMOS: wide-swing cascode load mirror MN1/MN2 (ABBA) and the cascodes MNC1/MNC2 with their
# bias device MNCB in the middle (MNC1/MNC2 mirrored about the centre)
tw::mos_row n vss {
    {nload  {D MMN1 MMN2 MMN2 MMN1 D}}
    {ncasc  {D MMNC1 MMNC2 MMNCB MMNCB MMNCB MMNCB MMNC2 MMNC1 D}}
}
# PMOS: folding current sources MP1/MP2 (6 fingers each, ABBA x3) and their bias MPB with MP3
tw::mos_row p vdd {
    {pfold  {D MMP1 MMP2 MMP2 MMP1 MMP1 MMP2 MMP2 MMP1 MMP1 MMP2 MMP2 MMP1 D}}
    {pbias  {D MMPB MMP3 MMP3 MMPB MMPB MMP3 MMP3 MMPB D}}
}
# PMOS: cascodes MPC1/MPC2 (ABBA) and the cascode bias MPCB
tw::mos_row p vdd {
    {pcasc  {D MMPC1 MMPC2 MMPC2 MMPC1 D}}
    {pcb    {D MMPCB MMPCB D}}
}
tw::res_row {RRPC RRNC}
tw::res_row {RRB}
tw::finish $tw::ports
tw::write_fingers [file join $::TW_OUT ota_fingers.txt]
save ota

# ---------------------------------------------------------------- cell replica_loop
tw::read_netlist $::TW_NETLIST(replica_loop) replica_loop
tw::begin replica_loop
# the replica first (bottom row, where the vss pin sits: the lowest end of the vss trunk) and at
# the right end of its row, next to the trunks: short Metal3 from its source to the vss trunk and
# no trunk length shared with the OTA's current (the tail error counts every ohm there)
# (all its fingers, as many as the schematic gives it, between two dummies); its source contact is
# a full column of Via1 cuts with a wide riser (tw::LOWR): every ohm from its source to the vss pin
# drops I_rep * R across the replica's VGS and shows up as tail error (20 ohm -> ~2 %)
set tw::LOWR {rep}
set nrep [expr {int([tw::dget MMREP ng] * [tw::dget MMREP m])}]
tw::mos_row n vss [list [list rep [concat D [lrepeat $nrep MMREP] D]]] [expr {[lindex $tw::trunk_info(ota:bbox) 2] - [lindex $tw::trunk_info(ota:bbox) 0] - 8.0 - 2.0 * ($nrep - 1)}]
tw::sub_row ota XOTA {{vdd vdd} {vss vss} {inp a} {inn vref} {out vtail}}
# reference mirror MR1/MR2 and cascodes MR1C/MR2C, common centroid with the schematic's finger counts
# (equal counts: ABBA ...; a ratioed mirror: mirror-symmetric, tw::cc_pattern)
tw::mos_row p vdd [list [list rmir [tw::cc_pattern MMR1 MMR2]] [list rcasc [tw::cc_pattern MMR1C MMR2C]]]
tw::res_row {RRREF RRZ}
# the vref divider (RRD1-3), where the schematic has it: with the loop wired to the LNA tail, vref
# is an input (the real tail's drain level) and the cell has no divider
set div [tw::devices RRD*]
if {$div ne {}} { tw::res_row $div }
tw::cap_row {CCC}
tw::finish $tw::ports
tw::write_fingers [file join $::TW_OUT replica_loop_fingers.txt]
save replica_loop
