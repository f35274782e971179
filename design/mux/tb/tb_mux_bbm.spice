* Break-before-make: switching from channel 0 (sel=000) to channel 7 (sel=111) with the select
* bits arriving 0.5 ns apart (sel0 at 20 ns, sel1 at 20.5 ns, sel2 at 21 ns: the decode passes
* through codes 1 and 3 for 0.5 ns each), and back (111 -> 000 in the same order at 60 ns).
* Gate drives read inside the mux (x1.on<k>). gap = time from the old channel's gate falling
* through vdd/2 to the new channel's gate rising through vdd/2 (minimum of both switchings);
* glitch = highest gate voltage reached by channels 1..6 (must stay well below the NMOS threshold).
* Every input at vcm through 10 kohm; com loaded by 0.1 pF (bench).
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vs0 sel0 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0)
Vs1 sel1 0 pwl(0 0 20.5n 0 20.6n {vdd} 60.5n {vdd} 60.6n 0)
Vs2 sel2 0 pwl(0 0 21n 0 21.1n {vdd} 61n {vdd} 61.1n 0)
Vsrc s 0 {vcm}
R0 s in0 10k
R1 s in1 10k
R2 s in2 10k
R3 s in3 10k
R4 s in4 10k
R5 s in5 10k
R6 s in6 10k
R7 s in7 10k
Ccom com 0 0.1p
X1 vdd 0 in0 in1 in2 in3 in4 in5 in6 in7 com sel0 sel1 sel2 en mux
* 1 Tohm from every node to ground (a simulator aid, ~1 pA per node): the extracted mux's operating point at
* ss_m40_hi failed every stepping method without it (full form, 2026-12-16); at tt the gap (10.82714 ns) and the
* glitch (3.3747 mV) agree to five digits with and without it
.option rshunt=1e12
.control
if $short = 1
  tran 20p 100n
else
  tran 5p 100n
end
write bbm.raw v(x1.on0) v(x1.on1) v(x1.on2) v(x1.on3) v(x1.on4) v(x1.on5) v(x1.on6) v(x1.on7)
.endc
