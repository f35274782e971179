* lna_board.spice -- everything outside lna_core that every LNA bench shares (included by each bench).
* Parameters come from corner.spice (written by twnotch.benches.lna): lg qg cm lo qo ngw cpadi cpado lbw rbw, SCA bits sb0..sb4 (fine)
* and sd0..sd3 (coarse), tail DAC code tcode (0..63).
* Off-chip: gate inductor Lg (0402 wire-wound class, Q=qg at 2.44 GHz, 0.1 pF self-capacitance),
* bond wires 1 nH/mm with 0.2 ohm/mm (25 um gold, skin effect at 2.4 GHz), supply/ground wires in parallel,
* input/output pads = kit sg13g2_IOPadAnalog (ESD clamps, diodes) + the pad nets' metal capacitance cpadi/cpado
* (bond pad, bridge, the IO cell's pad metal and the tile route to the LNA pin, extracted from the tile:
* design/tile/layout/padcap.py).
.global sub!
Vsub sub! gndc 0
* supply: board 1.2 V with board decoupling, two parallel 1 mm bond wires to the chip
Vsup vsup 0 {vdd}
Cbrd vsup 0 100n
Lbwv vsup vddb {lbw/2}
Rbwv vddb vddc {rbw/2}
* ground: ngw parallel 1 mm wires (BOARD ngw = 6: the three VSS pads vss, vss_rfi2, vss_rfo double-bonded; with 3
* wires the pad nets' capacitance returning through the shared ground inductance made mu < 1 at ~2.1 GHz, docs/lna.md)
Lbwg gndc gndb {lbw/ngw}
Rbwg gndb 0 {rbw/ngw}
* pad ring IO supply (3.3 V) for the pad ESD structures
Vio viod 0 3.3
* input path: port node p1 -> off-chip Lg -> 1 mm bond wire -> pad
Lg p1 lgm {lg}
Rg lgm pcbin {2*3.14159265*2.44e9*lg/qg}
Cgp p1 0 0.1p
* board shunt capacitor at the connector side of Lg (0402 C0G, Q ~ 200 at 2.44 GHz): with Lg + the bond wire it is
* the L-match that lifts the pad's ~26 ohm (gate branch || cpadi) to 50 ohm (docs/lna.md, re-centring for the pad)
Cm p1 cmq {cm}
Rcm cmq 0 {1/(2*3.14159265*2.44e9*cm*200)}
Lbwi pcbin bwi {lbw}
Rbwi bwi padin {rbw}
Cpadi padin gndc {cpadi}
Xpi gndc vddc gndc viod padin padres_i sg13g2_IOPadAnalog
* the block: lna_core, its tail held by the OTA replica loop (design/ota/replica_loop.sch: the loop drives
* the tail gate vtail and holds its replica's drain at vtn, the tail node nt filtered in lna_core), the
* loop's reference current sunk by the 6-bit tail DAC (design/idac/idac.sch, own reference); all drawn
* devices, supplied from the block's vdd pin
Xdut padin vtail vddi gndc padout ntank ntankd vtn lna_core
XLOOP vddi gndc iref vtail vtn replica_loop
XDAC t0 t1 t2 t3 t4 t5 itb vddi gndc idac
* initial guesses of the loop's nodes (tt operating point; the solution does not depend on them): without them
* every operating point of the high-gain loop fails plain Newton and falls back to gmin stepping (4-5x slower)
.nodeset v(vtail)=0.45 v(xloop.a)=0.70 v(xloop.g)=0.68 v(iref)=0.51 v(xloop.n1)=1.03 v(xloop.n2)=1.03 v(xloop.xota.f1)=0.95 v(xloop.xota.f2)=0.95 v(xloop.xota.o1)=0.25 v(xloop.xota.tail)=0.44 v(xloop.xota.nb)=0.37 v(xloop.xota.nc)=0.55 v(xloop.xota.pb)=0.75 v(xloop.xota.pc)=0.49 v(xloop.xota.s1)=0.23 v(xloop.xota.s2)=0.28
* 0 V ammeters: the block's supply pin (lna_core + loop + DAC) and the DAC current from the loop's iref pin
Vdut vddc vddi 0
Vtail iref itb 0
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
* tail DAC code bits t0..t5 (the shift register's outputs: bench logic outside the block, decoding the code
* voltage of Vtc = tcode + 0.5; the decks' .control loops alter vtc)
Vtc tcv gndc dc {tcode+0.5}
Bt0 t0 gndc V = {vdd}*(floor(v(tcv)/1)  - 2*floor(v(tcv)/2))
Bt1 t1 gndc V = {vdd}*(floor(v(tcv)/2)  - 2*floor(v(tcv)/4))
Bt2 t2 gndc V = {vdd}*(floor(v(tcv)/4)  - 2*floor(v(tcv)/8))
Bt3 t3 gndc V = {vdd}*(floor(v(tcv)/8)  - 2*floor(v(tcv)/16))
Bt4 t4 gndc V = {vdd}*(floor(v(tcv)/16) - 2*floor(v(tcv)/32))
Bt5 t5 gndc V = {vdd}*(floor(v(tcv)/32) - 2*floor(v(tcv)/64))
* output pad
Cpado padout gndc {cpado}
Xpo gndc vddc gndc viod padout padres_o sg13g2_IOPadAnalog
* output: 1 mm bond wire to the board node pcbout, where an off-chip shunt inductor Lo (0402 wire-wound, Q = qo
* at 2.44 GHz, 0.1 pF self-capacitance) to a 100 pF board DC block resonates the output pad net (cpado + probe +
* M2's drain + ESD, ~0.6 pF) in the band (docs/lna.md). The RF probe stays at the pad; lna_sp's port 2 is at pcbout.
Lbwo padout bwo {lbw}
Rbwo bwo pcbout {rbw}
Lo pcbout lom {lo}
Ro lom lob {2*3.14159265*2.44e9*lo/qo}
Cop pcbout 0 0.1p
Cblo lob 0 100p
