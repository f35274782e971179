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
* DC conditioning: a 1 Tohm shunt from every node to ground (ngspice rshunt; the size of the 1e-12 S gmin ngspice
* already puts across every junction: <= 1.3 pA per node against the uA currents measured here). Without it about
* half the 64 code points of the sweep needed dynamic gmin stepping (200-500 s per corner) and at fs_m40_lo the
* sweep lost its operating point at code 11 (transient op failed); ss_27_lo converged at code 40 to a point
* 0.8 % off the line of its neighbours (tail error 0.80 %, the others 0.02 %). With it: 23-72 s, the same loop
* gain (PM to 1e-5 deg) and tail error (tt 0.03094 vs 0.03095 %, ff_85_hi 0.2099 vs 0.2109 %), ss_27_lo 0.022 %.
* Likely cause: nodes with no DC path but device leakage (behind capacitors and off switches), which at the
* cold and slow corners leave the Jacobian near-singular. A failed sweep still fails the bench (runner).
.option rshunt=1e12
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
