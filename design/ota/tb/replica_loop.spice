* Replica loop bench (design/ota/replica_loop.sch, netlisted with a Tian/Middlebrook probe
* inserted at the OTA output: the subcircuit replica_loop_probe is the drawn loop whose OTA
* output net is brought out as vtail_ota; Vprobe/Iprobe close the real loop here).
*   iref : bench current source standing in for the current DAC (sinks iset from pin iref)
*   XTAIL: copy of the negative-Gm tail (lna_core Mt: w=40u l=0.5u ng=10, 10 fingers of the replica's
*          4 um fingers (MREP w=8u ng=2) = 5x the replica, which carries 2 x iref (MR2 = 2 x MR1): 10x), drain held through ammeter VMEAS at ktd x VDD, the level of the LNA's tail node nt
*          (0.58 VDD); the loop's vref input takes the same node, as lna_core's vtn does in the LNA.
*          The loop in the LNA itself: design/ota/tb/lna_loop.spice.
* Writes: rl_op.raw (operating point), stb.raw (loop gain T), psrr.raw (tail current ripple
* per volt of supply), step.raw (tail current after a DAC step iset -> 0.75 iset).
.param ktd=0.58
.param tstep=2u
VDD vdd 0 dc {vdd} ac 0
IREF iref 0 dc {iset} ac 0 pulse({iset} {0.75*iset} {tstep} 10n 10n 20u 40u)
XDUT vdd 0 iref vtail td vtail_ota replica_loop_probe
Vprobe vtail vtail_ota dc 0 ac 0
Iprobe 0 vtail_ota dc 0 ac 0
ETD td 0 vdd 0 {ktd}
VMEAS td tdm dc 0
XTAIL tdm vtail 0 0 sg13_lv_nmos w=40u l=0.5u ng=10 m=1
.control
save all i(vmeas) i(vprobe) i(vdd)
op
let itail = -i(vmeas)
let a_node = v(xdut.a)
write rl_op.raw itail v(vtail) v(td) a_node i(vdd)
* run 1: voltage injection
alter vprobe acmag=1
alter iprobe acmag=0
if $short = 1
  ac dec 10 10 1g
else
  ac dec 40 1 3g
end
let tv = -v(vtail_ota)/v(vtail)
* run 2: current injection into the driver side
alter vprobe acmag=0
alter iprobe acmag=1
if $short = 1
  ac dec 10 10 1g
else
  ac dec 40 1 3g
end
let ifwd = -i(vprobe)
let ti = -(ifwd - 1)/ifwd
let tvv = {$curplot}.ifwd*0 + ac1.tv
let t = (tvv*ti - 1)/(tvv + ti + 2)
write stb.raw t
* supply ripple to tail current (probe off)
alter iprobe acmag=0
alter vdd acmag=1
if $short = 1
  ac dec 5 10 100meg
else
  ac dec 20 1 1g
end
let itail_ac = i(vmeas)
write psrr.raw itail_ac
alter vdd acmag=0
* DAC step: iset -> 0.75*iset at tstep
if $short = 1
  tran 5n 6u
else
  tran 2n 12u
end
let itail = -i(vmeas)
write step.raw itail v(vtail)
.endc
