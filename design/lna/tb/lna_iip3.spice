* lna_iip3.spice -- two-tone transient. Tones f1, f2 (both integer multiples of the spacing df)
* from a 50-ohm source, EMF amplitude ain per tone (set by the caller). Probe load as in lna_ac.
* Record = one period of df after settling (the caller sets tsettle, tstep and the max step tmax).
* Output: native time points from tsettle on; the caller resamples them (cubic spline) onto the record grid.
* Trapezoidal integration: gear damps the Q-enhanced notch tank numerically (IM3 and even the fundamental
* moved with the step size under gear; trap converged).
.include lna_board.spice
Vt1 s1 0 dc 0 sin(0 {ain} {f1})
Vt2 src s1 dc 0 sin(0 {ain} {f2})
Rs src p1 50
Cprobe padout 0 0.1p
Rprobe padout 0 100k
.options method=trap
.control
tran $tstep $tstop $tsettle $tmax
* the simulator's own time points are written (no linearize): the caller puts them on the FFT grid with a
* cubic spline; linear interpolation of the variable-step solution left a spur floor ~50 dB below the tones
write lna_iip3.raw v(padout)
.endc
