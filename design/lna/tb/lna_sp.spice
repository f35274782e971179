* lna_sp.spice -- S-parameters 0.1-10 GHz, 50-ohm ports at the board side of the bond wires.
* port 1 drives the off-chip Lg; port 2 sees the output pad through the board's 1 mm bond wire (lna_board.spice,
* node pcbout, with the board's output shunt inductor Lo) and a board DC block.
.include lna_board.spice
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
Cblk pcbout p2 100p
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
.control
if $short = 1
  sp lin 199 0.1g 10g
else
  sp lin 991 0.1g 10g
end
let Rbase=50
let S11=S_1_1
let S21=S_2_1
let S12=S_1_2
let S22=S_2_2
wrs2p lna.s2p
.endc
