* The replica loop in its real place: the LNA board (design/lna/tb/lna_board.spice: lna_core with its tail Mt,
* the 6-bit tail DAC design/idac, the loop design/ota/replica_loop.sch), with the loop's subcircuit replaced by
* the same drawn loop plus a Tian/Middlebrook probe at the OTA output (twnotch.benches.ota writes it: Vprobe in
* series, Iprobe shunt, both inside subckt replica_loop, AC magnitudes 0 until altered here). The probe sees
* both feedback paths: vtail -> replica -> a, and vtail -> Mt -> nt -> vtn (the replica's drain target).
* SCA codes from the corner parameters (sb*, sd*); RF input terminated, probe load at the output pad.
* The caller sets: tcode (operating code) and, in its own .control text run before this one, the vector
*   tl of tail codes at which the loop gain is measured (const plot).
* Writes: tail.raw  DAC code swept 0..63: itail (Mt drain current), idac (DAC current at the loop's iref pin)
*         stb_<i>.raw  loop gain t at code tl[i]
.include ../../lna/tb/lna_board.spice
Rs p1 0 50
Cprobe padout 0 0.1p
Rprobe padout 0 100k
.control
setplot const
let nl = length(tl)
save @n.xdut.xmt.nsg13_lv_nmos[ids] i(vtail) v(vtn) v(vtail) v(tcv)
* swept from the top code down: upward, the operating point was lost at code 40 at ss_27_lo (gmin and
* source stepping failed, transient op "timestep too small"); downward it converges there
dc vtc 63.5 0.5 -1
let itail = @n.xdut.xmt.nsg13_lv_nmos[ids]
let idac = i(vtail)
let code = v(tcv) - 0.5
write tail.raw code itail idac
destroy all
save all
setplot const
let i = 0
while i < nl
  let tcv = tl[i] + 0.5
  alter vtc dc = $&tcv
  alter @v.xloop.vprobe[acmag] = 1
  alter @i.xloop.iprobe[acmag] = 0
  if $short = 1
    ac dec 10 10 1g
  else
    ac dec 40 1 3g
  end
  let tv = -v(xloop.vtail_ota)/v(vtail)
  set acv = $curplot
  alter @v.xloop.vprobe[acmag] = 0
  alter @i.xloop.iprobe[acmag] = 1
  if $short = 1
    ac dec 10 10 1g
  else
    ac dec 40 1 3g
  end
  let ifwd = -i(v.xloop.vprobe)
  let ti = -(ifwd - 1)/ifwd
  let tvv = {$curplot}.ifwd*0 + {$acv}.tv
  let t = (tvv*ti - 1)/(tvv + ti + 2)
  write stb_$&const.i t
  destroy all
  setplot const
  let i = i + 1
end
.endc
