Integrator noise at trim code 8, estimated with .noise in reset and while integrating

.include $ROOT/netlist/integrator_bus.spice

* SUPPLIES AND REFERENCES
VDD VDD 0 {vdd}
VSS VSS 0 0
VHIGH HIGH 0 {vdd}
VLOW LOW 0 0
VREF VREF 0 1.0
IREF 0 IREF 1u
* The reference branch is unused here, so IDIV is tied to VDD.
XMIRROR IREF IBIAS VDD VSS bias_mirror

* STEP 5
* VSTEP (0.65 V) and DETCOM (0.40 V) come from the bias DAC in place of the 10 kOhm tap of the other
* benches, so the thermal noise of its poly string and mux reaches the OTA's (+) input and the detector.
XDAC VREF LOW LOW LOW LOW LOW HIGH LOW LOW VSTEP VCLAMP DETCOM VDD VSS bias_dac

* CONTROLS
VRESET RESET_DRIVE 0 {vdd}
RRESET RESET_DRIVE RST 2k
VTHRESHOLD THRESHOLD 0 0.95

* DEVICE UNDER TEST
XDUT BUS VSTEP OUT RST HIGH LOW LOW LOW IBIAS VDD VSS integrator_bus

* HOLD RESISTOR
* With the reset open BUS has no DC path. 10 GOhm across Cf sets the operating point, and its pole near
* 240 Hz is far below the read. It is noiseless because the real bus has no such resistor.
RHOLD BUS OUT 10G noisy=0

* LOADS
CCOLUMN BUS 0 0.35p
DDETECTOR DETCOM BUS detector
IDARK BUS DETCOM dc 100p ac 1
.model detector d is=10f xti=0 eg=0 cjo=0.2p
* The comparator's clock is held high, which keeps its hold capacitors off OUT.
XCOMPARATOR OUT THRESHOLD HIGH DECISION VDD VSS comparator

* RESET SAMPLE
* The charge left on the BUS island at the release moves OUT by G v(BUS) - v(OUT), with G the noise gain
* 1 + C_BUS/Cf. The deck sets G once it is known.
ESCALED SCALED 0 BUS 0 1
ESAMPLE SAMPLE SCALED OUT 0 -1

BTEMPERATURE TEMPERATURE 0 v = temper

.csparam supply = {vdd}

.control
set num_threads=1
* KLU refuses .noise, so the default solver is named in case a header ever selects KLU.
option sparse
echo "Figures are estimates from .noise, since ngspice has no periodic noise analysis, and the reset sample assumes charge conservation at the release."

op
let kelvin = v(TEMPERATURE) + 273.15
set kelvin = "$&kelvin"

* RESET PHASE
* Dark current flows through the closed switch. Noise is integrated from 1 kHz, since slower OTA noise is
* common to the sample and the read and cancels.
noise v(OUT) idark dec 20 1k 1g
let out_noise_reset_uv = onoise_total*1e6
set out_noise_reset_uv = "$&out_noise_reset_uv"
setplot previous
let density = onoise_spectrum[20]
set reset_density = "$&density"

noise v(BUS) idark dec 20 1k 1g
let bus_noise_reset_uv = onoise_total*1e6
set bus_noise_reset_uv = "$&bus_noise_reset_uv"

* INTEGRATING PHASE
* 15 pA through the hold resistor puts OUT near the middle of the 0.3 V ramp.
alter vreset dc = 0
alter idark dc = 15p
op
let level = v(OUT)
set out_level = "$&level"

ac dec 10 1k 100k
let cf = 1/(2*pi*frequency[10]*mag(v(OUT)[10]))
set cf = "$&cf"

* NOISE GAIN
* The series injection of the stability bench misses the input pair's gate, which holds island charge too.
* The ratio of the two phases' OUT densities at 10 kHz (index 20), well inside both loops, is the gain that
* the OTA's own noise sees. It differs by source, from about 9.5 for the (+) half of the pair to 13 for the
* (-) half at tt, and the folding current sinks that dominate sit near the ratio.
noise v(OUT) idark dec 20 1k 1g
setplot previous
let density = onoise_spectrum[20]
set integrate_density = "$&density"

* The read lasts Cf x 0.3 V / 100 pA, and the band starts at its inverse.
let read_time = $cf*0.3/100p
let fmin = 1/read_time
set fmin = "$&fmin"
noise v(OUT) idark dec 20 $fmin 1g
set out_noise_integrate = "$&onoise_total"

* HOLD RESISTOR CHECK
* The flag is set and the band run again, so the rise can be set against the resistor's own 4kT/R on Cf.
alter @rhold[noisy] = 1
noise v(OUT) idark dec 20 $fmin 1g
let excluded = sqrt(onoise_total^2 - $out_noise_integrate^2)
set hold_excluded = "$&excluded"
alter @rhold[noisy] = 0

* SAMPLED OFFSET
* Taken over the read's band, like the integrating phase, because slower noise cancels in the read.
let gain = $integrate_density/$reset_density
set gain = "$&gain"
alter escaled gain = $&gain
alter vreset dc = $&supply
alter idark dc = 100p
noise v(SAMPLE) idark dec 20 $fmin 1g
let reset_sample_out_uv = onoise_total*1e6

* FIGURES
let gain = $gain
let cf = $cf
let kelvin = $kelvin
let out_noise_reset_uv = $out_noise_reset_uv
let bus_noise_reset_uv = $bus_noise_reset_uv
let out_level_integrating_v = $out_level
let out_noise_integrate_uv = $out_noise_integrate*1e6
let bus_capacitance = (gain - 1)*cf
let bus_capacitance_ff = bus_capacitance*1e15
let ktc_bus_uv = sqrt(boltz*kelvin/bus_capacitance)*1e6
let bus_noise_ktc_ratio = bus_noise_reset_uv/ktc_bus_uv
let cf_code8_ff = cf*1e15
let read_time = cf*0.3/100p
let read_time_us = read_time*1e6
let hold_resistor_excluded_uv = $hold_excluded*1e6
let hold_resistor_expected_uv = sqrt(4*boltz*kelvin/10e9)/(2*pi*cf)*sqrt(read_time)*1e6
* READ
* The sample and the integrating phase are independent within the band, so they add in root-sum-square.
* The dark current's own shot noise is given for scale only, since IDARK is an ideal, silent source.
let read_noise_out_uv = sqrt(reset_sample_out_uv^2 + out_noise_integrate_uv^2)
let read_noise_fa = read_noise_out_uv*1e-6*cf/read_time*1e15
let read_noise_pct = read_noise_fa/100e3*100
let dark_shot_noise_fa = sqrt(echarge*100p/read_time)*1e15

echo "out_noise_reset_uv = $&out_noise_reset_uv"
echo "bus_noise_reset_uv = $&bus_noise_reset_uv"
echo "noise_gain = $&gain"
echo "bus_capacitance_ff = $&bus_capacitance_ff"
echo "ktc_bus_uv = $&ktc_bus_uv"
echo "bus_noise_ktc_ratio = $&bus_noise_ktc_ratio"
echo "reset_sample_out_uv = $&reset_sample_out_uv"
echo "cf_code8_ff = $&cf_code8_ff"
echo "read_time_us = $&read_time_us"
echo "out_level_integrating_v = $&out_level_integrating_v"
echo "out_noise_integrate_uv = $&out_noise_integrate_uv"
echo "hold_resistor_excluded_uv = $&hold_resistor_excluded_uv"
echo "hold_resistor_expected_uv = $&hold_resistor_expected_uv"
echo "read_noise_out_uv = $&read_noise_out_uv"
echo "read_noise_fa = $&read_noise_fa"
echo "read_noise_pct = $&read_noise_pct"
echo "dark_shot_noise_fa = $&dark_shot_noise_fa"
.endc

.end
