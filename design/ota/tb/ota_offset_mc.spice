* Input offset of the OTA in its real use: the closed replica loop (design/ota/replica_loop.sch)
* with the kit's *_mismatch sections loaded. The loop's gain (> 75 dB) forces
* v(a) - v(vref) (vref = td) = the OTA's input-referred offset (plus iset error / loop gain, negligible).
* Fixed seed; nmc runs (40 full, 10 short). Also records the 8x tail copy's current.
* Writes mc.raw: vos (V) and itail (A) per run.
.param ktd=0.58
VDD vdd 0 {vdd}
IREF iref 0 {iset}
XDUT vdd 0 iref vtail td replica_loop
ETD td 0 vdd 0 {ktd}
VMEAS td tdm dc 0
XTAIL tdm vtail 0 0 sg13_lv_nmos w=40u l=0.5u ng=10 m=1
* a 1 Tohm shunt on every node (1 pA per volt, far below any current here): without it the
* first Newton iteration after a mismatch `reset` sees the r3_cmc resistors' internal nodes as
* singular and ngspice has to fall back to gmin stepping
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
let vos = vector(nmc)
let itail = vector(nmc)
let run = vector(nmc)
let k = 0
while k < nmc
  reset
  op
  let vv = v(xdut.a) - v(td)
  let ii = -i(vmeas)
  set oplot = $curplot
  setplot $mcplot
  let vos[k] = {$oplot}.vv
  let itail[k] = {$oplot}.ii
  let run[k] = k
  destroy $oplot
  let k = k + 1
end
setplot $mcplot
write mc.raw run vos itail
.endc
