* Current DAC (design/idac/idac.sch) with the kit's *_mismatch sections: fixed seed, nmc mismatch draws
* (10 short, 40 full); per draw the whole code sweep 0..63.
*   The output is held, at every code, at the voltage the real replica loop's iref pin takes at that code
*   (dac_loop.spice at the same corner, nominal devices): the caller (twnotch.benches.idac) adds the line
*   BPIN iref 0 V = pwl(v(code), code + 0.5, v_pin, ...) ahead of this deck.
*   The loop itself is left out here: its input branch only sets that voltage, and the high-gain loop
*   made every sweep point of 640 a slow non-convergence (a 10-draw MC timed out at 800 s).
* Writes dac_mc.raw: imc (A), 64*nmc values, draw-major (imc[64*k + code]).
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
