* Current DAC (design/idac/idac.sch), nominal devices, one corner.
*   VCODE : code as a voltage (code + 0.5); the B sources below decode it into the bits d0..d5
*           at 0 / VDD (bench logic standing in for the trim register)
*   VOUT  : holds iout at vhold, the OTA replica loop's iref pin voltage (bench parameter; the
*           DAC sinks its current from VOUT)
* Writes: dac.raw  (sweep of the code: iout, DAC supply current)
*         comp.raw (full code, output voltage swept 0..vhold: compliance)
VDD vdd 0 dc {vdd}
VCODE code 0 dc 0.5
BD0 d0 0 V = {vdd}*(floor(v(code)/1)  - 2*floor(v(code)/2))
BD1 d1 0 V = {vdd}*(floor(v(code)/2)  - 2*floor(v(code)/4))
BD2 d2 0 V = {vdd}*(floor(v(code)/4)  - 2*floor(v(code)/8))
BD3 d3 0 V = {vdd}*(floor(v(code)/8)  - 2*floor(v(code)/16))
BD4 d4 0 V = {vdd}*(floor(v(code)/16) - 2*floor(v(code)/32))
BD5 d5 0 V = {vdd}*(floor(v(code)/32) - 2*floor(v(code)/64))
VOUT out 0 dc {vhold}
XDUT d0 d1 d2 d3 d4 d5 out vdd 0 idac
.control
dc vcode 0.5 63.5 1
let iout = -i(vout)
let isup = -i(vdd)
let code = v(code) - 0.5
write dac.raw code iout isup
alter vcode dc=63.5
if $short = 1
  dc vout 0 $vhold 0.01
else
  dc vout 0 $vhold 0.0025
end
let iout = -i(vout)
let vo = v(out)
write comp.raw vo iout
.endc
