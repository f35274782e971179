* lna_trim.spice -- trim table: gain at a channel's RF and image (f_RF - 2 IF) frequencies for a list of
* (tail code, SCA code, channel) points, all in one ngspice run (the operating point is re-solved per point).
* Same source, board and probe load as lna_ac.spice (gain = v(padout) per volt of available voltage).
* The caller sets: itoff, itlsb (tail DAC current = itoff + code x itlsb into itail) and fif, and (in its
* own .control text, run before this one) the channel RF frequencies as vector fcl (Hz) and the point list
* as vectors tl (tail codes), kl (fine SCA codes 0..31), kdl (coarse SCA codes 0..15), cl (channel index into fcl), all
* in the const plot.
* Output trim.txt, one line per point: TRIM tail sca scad channel gRF gIM (dB).
* (ac lin 3 from the image to the RF frequency: points 0 and 2 are used.)
.include lna_board.spice
Vs src 0 dc 0 ac 2
Rs src p1 50 noisy=0
Cprobe padout 0 0.1p
Rprobe padout 0 100k
.control
setplot const
let fcs = fcl
let fim = fcs - 2*$fif
let np = length(tl)
echo "# tail sca scad channel gRF gIM" > trim.txt
let i = 0
while i < np
  let t = tl[i]
  let k = kl[i]
  let kd = kdl[i]
  let ch = cl[i]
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
  let fa = fim[ch]
  let fb = fcs[ch]
  ac lin 3 $&fa $&fb
  let gg = db(v(padout))
  let gr = gg[2]
  let gi = gg[0]
  echo "TRIM $&const.t $&const.k $&const.kd $&const.ch $&gr $&gi" >> trim.txt
  destroy
  setplot const
  let i = i + 1
end
.endc
