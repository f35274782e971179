* lna_board.spice -- everything outside lna_core that every LNA bench shares (included by each bench).
* Parameters come from corner.spice (written by twnotch.benches.lna): lg qg cpad lbw rbw, SCA bits sb0..sb4 (fine)
* and sd0..sd3 (coarse), tail DAC current itail.
* Off-chip: gate inductor Lg (0402 wire-wound class, Q=qg at 2.44 GHz, 0.1 pF self-capacitance),
* bond wires 1 nH/mm with 0.2 ohm/mm (25 um gold, skin effect at 2.4 GHz), supply/ground wires in parallel,
* input/output pads = kit sg13g2_IOPadAnalog (ESD clamps, diodes) + bond-pad metal capacitance cpad.
.global sub!
Vsub sub! gndc 0
* supply: board 1.2 V with board decoupling, two parallel 1 mm bond wires to the chip
Vsup vsup 0 {vdd}
Cbrd vsup 0 100n
Lbwv vsup vddb {lbw/2}
Rbwv vddb vddc {rbw/2}
* ground: three parallel 1 mm wires
Lbwg gndc gndb {lbw/3}
Rbwg gndb 0 {rbw/3}
* pad ring IO supply (3.3 V) for the pad ESD structures
Vio viod 0 3.3
* input path: port node p1 -> off-chip Lg -> 1 mm bond wire -> pad
Lg p1 lgm {lg}
Rg lgm pcbin {2*3.14159265*2.44e9*lg/qg}
Cgp p1 0 0.1p
Lbwi pcbin bwi {lbw}
Rbwi bwi padin {rbw}
Cpadi padin gndc {cpad}
Xpi gndc vddc gndc viod padin padres_i sg13g2_IOPadAnalog
* the block
Xdut padin itail vddi gndc padout ntank ntankd lna_core
* 0 V ammeters: the block's supply pin and the tail reference current into itail
Vdut vddc vddi 0
Vtail itb itail 0
* Switchable capacitor arrays (docs/sca.md): a segmented 9-bit array, both segments on the dummy tank port
* ntankd, where the notch zero moves ~0.25-0.31 MHz/fF over the whole range (on the notch tank its
* sensitivity halves from the top to the bottom of the range, which left gaps in the lattice of zeros).
* Fine segment design/sca/sca_fine.sch (5 bits, code sca = 16 b4 + 8 b3 + 4 b2 + 2 b1 + b0, bits sb0..sb4),
* coarse segment design/sca/sca.sch (4 bits, code scad, bits sd0..sd3). The notch tank has its fixed Cn only.
XSCA b0 b1 b2 b3 b4 gndc ntankd sca_fine wc={scaf_wc} wsw={scaf_wsw}
XSCAD d0 d1 d2 d3 gndc ntankd sca wc={scad_wc} wsw={scad_wsw}
* code bits (the shift register's outputs: ideal drivers, outside the block)
Vb0 b0 gndc {sb0*vdd}
Vb1 b1 gndc {sb1*vdd}
Vb2 b2 gndc {sb2*vdd}
Vb3 b3 gndc {sb3*vdd}
Vb4 b4 gndc {sb4*vdd}
Vd0 d0 gndc {sd0*vdd}
Vd1 d1 gndc {sd1*vdd}
Vd2 d2 gndc {sd2*vdd}
Vd3 d3 gndc {sd3*vdd}
* DAC stand-in: ideal current source (the tail DAC's output, outside the block) into itail
Itl vddc itb dc {itail}
* output pad
Cpado padout gndc {cpad}
Xpo gndc vddc gndc viod padout padres_o sg13g2_IOPadAnalog
