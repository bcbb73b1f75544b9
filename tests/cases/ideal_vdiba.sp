ideal VDIBA oscillator, tanh-limited OTA, every node referred to ground

* circuit
.param c1 = 4.7p
.param c2 = 4.7p
.param r1 = 4.3k
.param r2 = 56k
.param gm = 598u
.param ro = 1m
.param i0 = 100u
.param kick = 10m

* run and measurement windows
.param tstep = 0.1n
.param tstop = 9u
.param early_start = 0.5u
.param early_end = 1u
.param late_start = 2.5u
.param late_end = 3u
.param tsettle = 6u
.param periods = 20
.param swing_floor = 1m
.csparam tstep = {tstep}
.csparam tstop = {tstop}
.csparam early_start = {early_start}
.csparam early_end = {early_end}
.csparam late_start = {late_start}
.csparam late_end = {late_end}
.csparam tsettle = {tsettle}
.csparam periods = {periods}
.csparam swing_floor = {swing_floor}

* OTA current leaves z into node z, so a positive V(a) pushes V(z) up
Bota 0 z I = {i0}*tanh({gm}*V(a)/{i0})
* the buffer's output resistance Ro in series with its ideal output
Ebuf drive 0 z 0 -1
Ro drive out {ro}
R1 out a {r1}
C1 a 0 {c1}
C2 z a {c2}
R2 z 0 {r2}
.ic V(a)={kick}

.control
* the step limit of 0.1 ns is about 1/850 of a period, and halving it moves freq_mhz by a few ppm
tran $&tstep $&tstop 0 $&tstep uic

* envelope of V(a) in two windows
let a_magnitude = abs(v(a))
meas tran early_peak max a_magnitude from=$&early_start to=$&early_end
meas tran late_peak max a_magnitude from=$&late_start to=$&late_end
let envelope_ratio = late_peak/early_peak
print envelope_ratio

* rising zero crossings and swing of V(out) after tsettle
let samples = length(time)
let settled = time ge tsettle
let positive = v(out) gt 0
let rising = settled[1,samples-1]*((positive[1,samples-1] - positive[0,samples-2]) gt 0)
let rising_crossings = mean(rising)*length(rising)
let out_swing = vecmax(v(out)*settled) - vecmin(v(out)*settled)
print rising_crossings out_swing

* frequency over the settled crossings
* A failed meas prints an error line that reads as a crashed run, so meas only runs once the
* crossings are counted. The swing floor turns away ringing that has decayed to nothing but
* still crosses zero.
if rising_crossings > periods and out_swing > swing_floor
  let last_rise = periods + 1
  meas tran first_rise when v(out)=0 rise=1 td=$&tsettle
  meas tran final_rise when v(out)=0 rise=$&last_rise td=$&tsettle
  let freq_mhz = 1e-6*periods/(final_rise - first_rise)
  print freq_mhz
end
.endc

.end
