* lna_osc.spice -- start-up with no RF input: a 0.3 ns, 0.5 mA current kick into the notch tank at 2 ns;
* the negative-Gm tank must ring down. Input terminated in 50 ohm, probe load at the output pad.
* One ngspice run covers a list of trim states: the caller sets itoff, itlsb, tstep, tstop and (in its own
* .control text, run before this one) the vectors tl (tail codes), kl (fine SCA codes 0..31) and kdl (coarse SCA codes 0..15) in the const plot;
* run i writes the raw file osc_<i> with v(ntank).
.include lna_board.spice
Rs p1 0 50
Cprobe padout 0 0.1p
Rprobe padout 0 100k
Ikick ntank 0 dc 0 pulse(0 0.5m 2n 50p 50p 0.3n 1)
.options method=trap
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
  tran $tstep $tstop 0 $tstep
  linearize v(ntank)
  write osc_$&const.i v(ntank)
  destroy all
  setplot const
  let i = i + 1
end
.endc
