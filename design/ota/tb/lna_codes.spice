* The replica loop in its real place (the LNA board and the loop with its Tian probe as in lna_loop.spice, the
* probe's AC sources off): the LNA tail's current against the DAC current at each of the 64 tail codes.
* The caller sets thold (control variable, s): the time each code is held.
* Writes: tail_tran.raw  the 64 codes stepped down in a transient (below): code, itail (Mt drain current), idac
*         (DAC current at the loop's iref pin) over time; the caller samples the end of each step.
.include ../../lna/tb/lna_board.spice
Rs p1 0 50
Cprobe padout 0 0.1p
Rprobe padout 0 100k
.control
save @n.xdut.xmt.nsg13_lv_nmos[ids] i(vtail) v(vtn) v(vtail) v(tcv)
* The 64 codes stepped down in one slow transient: code 63 from the operating point at t = 0, then every thold
* one code lower through a 1 ns ramp of the code voltage (the bits switch together in its middle), the loop
* settling through each step; the caller samples the end of each step, t = (64 - code) thold, a pwl breakpoint,
* and checks that the last quarter of every step is flat. A DC sweep of the code jumps at every point (the bits
* are step functions of v(tcv)): about half of its points needed gmin stepping and at the cold/slow corners it
* lost the point (fs_m40_lo, ss_m40_hi) or accepted one off the loop's own solution (ss_27_lo, docs/ota.md).
* In the transient the bit edges are events in time: the capacitances of the DAC, loop and filter carry every
* node through them. Gear integration: trapezoidal rings point to point in the capacitive current i(vtail).
* thold 5 us (ota.CODE_HOLD): the slowest settling is the vtn filter (Rtf/Ctf ~0.3 us) inside the loop; at
* ss_m40_lo 2.5 us gave the same tail errors within 0.0001 percent points, and at 5 us the error moves < 2e-6
* percent points over the last quarter of any step (ota.py fails the bench above SETTLE_TOL_PCT).
if $?thold = 0
  set thold = 5u
end
let th = $thold
let trr = 1n
let pw = vector(256)
let k = 0
while k < 64
  let pw[4*k] = k*th + (k gt 0)*trr
  let pw[4*k+1] = 63.5 - k
  let pw[4*k+2] = (k + 1)*th
  let pw[4*k+3] = 63.5 - k
  let k = k + 1
end
alter @vtc[pwl] = pw
* the operating point of a transient uses the source's dc value (ngspice 45): start it at code 63
alter vtc dc = 63.5
option method=gear
let tstp = th/50
let tstop = 64*th
let tmx = th/20
tran $&tstp $&tstop 0 $&tmx
let itail = @n.xdut.xmt.nsg13_lv_nmos[ids]
let idac = i(vtail)
let code = v(tcv) - 0.5
write tail_tran.raw code itail idac
.endc
