* notch_tuning.spice -- notch (transmission-zero) frequency of lna_core versus the two SCA codes and the tail.
* Same board, source and probe load as design/lna/tb/lna_ac.spice (gain = v(padout) per volt of available
* voltage); the arrays are design/sca/sca_fine.sch (fine segment, code k 0..31) and design/sca/sca.sch (coarse segment,
* code kd 0..15), both on ntankd, tail DAC current
* itail = itoff + t x itlsb.  One ngspice run covers a list of states: the caller sets itoff, itlsb and the
* number of sweep points nf (ac lin), and (in its own .control text, run before this one) the vectors tl (tail
* codes), kl (fine SCA codes), kdl (coarse SCA codes), fal/fbl (each state's sweep start/stop, Hz) in the const plot.  State i writes nt_<i>
* (wrdata: frequency, Re, Im of v(padout)).  src/twnotch/trim.py reduces it (notch frequency, zero tail).
.include ../../lna/tb/lna_board.spice
Vs src 0 dc 0 ac 2
Rs src p1 50 noisy=0
Cprobe padout 0 0.1p
Rprobe padout 0 100k
.control
setplot const
let np = length(tl)
let i = 0
while i < np
  let t = tl[i]
  let k = kl[i]
  let kd = kdl[i]
  let tcv = t + 0.5
  alter vtc dc = $&tcv
  let b0 = k - 2*floor(k/2)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b2 = floor(k/4) - 2*floor(k/8)
  let b3 = floor(k/8) - 2*floor(k/16)
  let b4 = floor(k/16)
  let v0 = b0*$vdd
  let v1 = b1*$vdd
  let v2 = b2*$vdd
  let v3 = b3*$vdd
  let v4 = b4*$vdd
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  alter vb3 dc = $&v3
  alter vb4 dc = $&v4
  let b0 = kd - 2*floor(kd/2)
  let b1 = floor(kd/2) - 2*floor(kd/4)
  let b2 = floor(kd/4) - 2*floor(kd/8)
  let b3 = floor(kd/8)
  let v0 = b0*$vdd
  let v1 = b1*$vdd
  let v2 = b2*$vdd
  let v3 = b3*$vdd
  alter vd0 dc = $&v0
  alter vd1 dc = $&v1
  alter vd2 dc = $&v2
  alter vd3 dc = $&v3
  let fa = fal[i]
  let fb = fbl[i]
  ac lin $nf $&fa $&fb
  wrdata nt_$&const.i v(padout)
  destroy all
  setplot const
  let i = i + 1
end
.endc
