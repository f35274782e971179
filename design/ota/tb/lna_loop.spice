* The replica loop in its real place: the LNA board (design/lna/tb/lna_board.spice: lna_core with its tail Mt,
* the 6-bit tail DAC design/idac, the loop design/ota/replica_loop.sch), with the loop's subcircuit replaced by
* the same drawn loop plus a Tian/Middlebrook probe at the OTA output (twnotch.benches.ota writes it: Vprobe in
* series, Iprobe shunt, both inside subckt replica_loop, AC magnitudes 0 until altered here). The probe sees
* both feedback paths: vtail -> replica -> a, and vtail -> Mt -> nt -> vtn (the replica's drain target).
* SCA codes from the corner parameters (sb*, sd*); RF input terminated, probe load at the output pad.
* The caller sets: tcode (operating code) and, in its own .control text run before this one, the vector
*   tl of tail codes at which the loop gain is measured (const plot).
* Writes: stb_<i>.raw  loop gain t at code tl[i]; the log line "acop <i> <Mt drain current>" of its operating point
*   (a fresh operating point per code; ota.py checks it against the code sweep of lna_codes.spice)
.include ../../lna/tb/lna_board.spice
Rs p1 0 50
Cprobe padout 0 0.1p
Rprobe padout 0 100k
.control
setplot const
let nl = length(tl)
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
  let iop = @n.xdut.xmt.nsg13_lv_nmos[ids]
  echo acop $&const.i $&iop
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
