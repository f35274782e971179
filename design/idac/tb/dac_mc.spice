* Current DAC (design/idac/idac.sch) on the real OTA replica loop's iref pin (as dac_loop.spice),
* with the kit's *_mismatch sections: fixed seed, nmc mismatch draws (10 short, 40 full); per draw
* the whole code sweep 0..63.
*   vref of the loop (its replica's drain target) at ktd x VDD, the tail node level (as dac_loop.spice).
* Writes dac_mc.raw: imc (A), 64*nmc values, draw-major (imc[64*k + code]).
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
ETD td 0 vdd 0 {ktd}
XLOOP vdd 0 iref vtail td replica_loop
.option rshunt=1e12
.control
if $short = 1
  let nmc = 10
else
  let nmc = 40
end
setseed $seed
reset
setplot new
set mcplot = $curplot
let imc = vector(64*nmc)
let k = 0
while k < nmc
  reset
  dc vcode 0.5 63.5 1
  let ii = i(vim)
  set oplot = $curplot
  setplot $mcplot
  let j = 0
  while j < 64
    let imc[64*k + j] = {$oplot}.ii[j]
    let j = j + 1
  end
  destroy $oplot
  let k = k + 1
end
setplot $mcplot
write dac_mc.raw imc
.endc
