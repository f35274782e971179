* Current DAC (design/idac/idac.sch) driving the real OTA replica loop (design/ota/replica_loop.sch):
* the DAC's iout on the loop's iref pin through ammeter VIM, so iout sits at the pin's own voltage
* at every code. XTAIL is a copy of the negative-Gm tail (lna_core Mt: 10 fingers of 4 um, the replica MREP 2 such fingers at 2x the DAC current: 10x),
* its drain held through ammeter VMEAS at ktd x VDD, the level of the LNA's tail node nt (0.58 VDD: nt measured
* 0.62-0.79 V over tt/ss_85_lo/ff_m40_hi and the tail codes); the loop's vref takes the same node, as the
* LNA's vtn does.
* Writes loop.raw: code, idac (DAC current), itail (tail current), v(iref) per code.
.param ktd=0.58
VDD vdd 0 dc {vdd}
VCODE code 0 dc 0.5
BD0 d0 0 V = {vdd}*(floor(v(code)/1)  - 2*floor(v(code)/2))
BD1 d1 0 V = {vdd}*(floor(v(code)/2)  - 2*floor(v(code)/4))
BD2 d2 0 V = {vdd}*(floor(v(code)/4)  - 2*floor(v(code)/8))
BD3 d3 0 V = {vdd}*(floor(v(code)/8)  - 2*floor(v(code)/16))
BD4 d4 0 V = {vdd}*(floor(v(code)/16) - 2*floor(v(code)/32))
BD5 d5 0 V = {vdd}*(floor(v(code)/32) - 2*floor(v(code)/64))
XDAC d0 d1 d2 d3 d4 d5 dout vdd 0 idac
VIM iref dout dc 0
XLOOP vdd 0 iref vtail td replica_loop
ETD td 0 vdd 0 {ktd}
VMEAS td tdm dc 0
XTAIL tdm vtail 0 0 sg13_lv_nmos w=40u l=0.5u ng=10 m=1
.control
dc vcode 0.5 63.5 1
let code = v(code) - 0.5
let idac = i(vim)
let itail = -i(vmeas)
let vpin = v(iref)
write loop.raw code idac itail vpin
.endc
