Integrator loop gain with the largest trim capacitance

.include $ROOT/netlist/switch_array.spice
.include $ROOT/benches/detectors.spice

* Step 1 puts OUT lowest, where the OTA's gain is least.
.param step=0.45

* SUPPLIES
VDD VDD 0 {vdd}
VSS VSS 0 0
VHIGH HIGH 0 {vdd}
VLOW LOW 0 0
VDETCOM DETCOM 0 0.40

* ONE LOOP
* Each loop has its own step tap (10 kOhm source), so the loops can't couple through it. The
* comparator's clock is held high, which keeps its hold capacitor off OUT: the lighter load and the
* smaller margin (tracking adds about 10 degrees).
.subckt loop BUS OUT RST VDD VSS HIGH
VTAP TAP VSS {step}
RTAP TAP VSTEP 10k
VTHRESHOLD THRESHOLD VSS {step + 0.3}
* The loop is broken between the drawn cell's two ports, the OTA's inverting input and BUS.
XINTEGRATOR BUS INN VSTEP OUT RST HIGH HIGH HIGH HIGH IBIAS VDD VSS integrator
VINJECT INN BUS dc 0 ac 0
IINJECT VSS INN dc 0 ac 0
IREF VSS IREF 1u
* The reference branch is unused here, so IDIV is tied to VDD.
XMIRROR IREF IBIAS VDD VSS bias_mirror
XCOMPARATOR OUT THRESHOLD HIGH DECISION VDD VSS comparator
.ends

* ARRAY STATES
* Condition 4 selects row 5 and column 9 (PIX89), so the bus carries that column and its detector.
* Condition 1 has every column switch off, the lightest bus. Gate lines are static in .ac.
.subckt array_condition4 BUS HIGH LOW DETCOM VDD VSS
VCLAMPTAP CLAMPTAP VSS {step}
RCLAMPTAP CLAMPTAP VCLAMP 10k
XARRAY VDD VSS LOW LOW LOW LOW LOW HIGH LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW LOW LOW HIGH LOW LOW LOW LOW LOW LOW HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH LOW HIGH
+ HIGH HIGH HIGH HIGH HIGH PIX0 PIX1 PIX2 PIX3 PIX4 PIX5 PIX6 PIX7 PIX8 PIX9 PIX10 PIX11 PIX12 PIX13
+ PIX14 PIX15 PIX16 PIX17 PIX18 PIX19 PIX20 PIX21 PIX22 PIX23 PIX24 PIX25 PIX26 PIX27 PIX28 PIX29
+ PIX30 PIX31 PIX32 PIX33 PIX34 PIX35 PIX36 PIX37 PIX38 PIX39 PIX40 PIX41 PIX42 PIX43 PIX44 PIX45
+ PIX46 PIX47 PIX48 PIX49 PIX50 PIX51 PIX52 PIX53 PIX54 PIX55 PIX56 PIX57 PIX58 PIX59 PIX60 PIX61
+ PIX62 PIX63 PIX64 PIX65 PIX66 PIX67 PIX68 PIX69 PIX70 PIX71 PIX72 PIX73 PIX74 PIX75 PIX76 PIX77
+ PIX78 PIX79 PIX80 PIX81 PIX82 PIX83 PIX84 PIX85 PIX86 PIX87 PIX88 PIX89 PIX90 PIX91 PIX92 PIX93
+ PIX94 PIX95 PIX96 PIX97 PIX98 PIX99 PIX100 PIX101 PIX102 PIX103 PIX104 PIX105 PIX106 PIX107 PIX108
+ PIX109 PIX110 PIX111 PIX112 PIX113 PIX114 PIX115 PIX116 PIX117 PIX118 PIX119 PIX120 PIX121 PIX122
+ PIX123 PIX124 PIX125 PIX126 PIX127 PIX128 PIX129 PIX130 PIX131 PIX132 PIX133 PIX134 PIX135 PIX136
+ PIX137 PIX138 PIX139 PIX140 PIX141 PIX142 PIX143 PIX144 PIX145 PIX146 PIX147 PIX148 PIX149 PIX150
+ PIX151 PIX152 PIX153 PIX154 PIX155 PIX156 PIX157 PIX158 PIX159 PIX160 PIX161 PIX162 PIX163 PIX164
+ PIX165 PIX166 PIX167 PIX168 PIX169 PIX170 PIX171 PIX172 PIX173 PIX174 PIX175 PIX176 PIX177 PIX178
+ PIX179 PIX180 PIX181 PIX182 PIX183 PIX184 PIX185 PIX186 PIX187 PIX188 PIX189 PIX190 PIX191 PIX192
+ PIX193 PIX194 PIX195 PIX196 PIX197 PIX198 PIX199 PIX200 PIX201 PIX202 PIX203 PIX204 PIX205 PIX206
+ PIX207 PIX208 PIX209 PIX210 PIX211 PIX212 PIX213 PIX214 PIX215 PIX216 PIX217 PIX218 PIX219 PIX220
+ PIX221 PIX222 PIX223 PIX224 PIX225 PIX226 PIX227 PIX228 PIX229 PIX230 PIX231 PIX232 PIX233 PIX234
+ PIX235 PIX236 PIX237 PIX238 PIX239 PIX240 PIX241 PIX242 PIX243 PIX244 PIX245 PIX246 PIX247 PIX248
+ PIX249 PIX250 PIX251 PIX252 PIX253 PIX254 PIX255 COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9
+ COL10 COL11 COL12 COL13 COL14 COL15 BUS VCLAMP switch_array
XDETECTORS PIX0 PIX1 PIX2 PIX3 PIX4 PIX5 PIX6 PIX7 PIX8 PIX9 PIX10 PIX11 PIX12 PIX13 PIX14 PIX15
+ PIX16 PIX17 PIX18 PIX19 PIX20 PIX21 PIX22 PIX23 PIX24 PIX25 PIX26 PIX27 PIX28 PIX29 PIX30 PIX31
+ PIX32 PIX33 PIX34 PIX35 PIX36 PIX37 PIX38 PIX39 PIX40 PIX41 PIX42 PIX43 PIX44 PIX45 PIX46 PIX47
+ PIX48 PIX49 PIX50 PIX51 PIX52 PIX53 PIX54 PIX55 PIX56 PIX57 PIX58 PIX59 PIX60 PIX61 PIX62 PIX63
+ PIX64 PIX65 PIX66 PIX67 PIX68 PIX69 PIX70 PIX71 PIX72 PIX73 PIX74 PIX75 PIX76 PIX77 PIX78 PIX79
+ PIX80 PIX81 PIX82 PIX83 PIX84 PIX85 PIX86 PIX87 PIX88 PIX89 PIX90 PIX91 PIX92 PIX93 PIX94 PIX95
+ PIX96 PIX97 PIX98 PIX99 PIX100 PIX101 PIX102 PIX103 PIX104 PIX105 PIX106 PIX107 PIX108 PIX109
+ PIX110 PIX111 PIX112 PIX113 PIX114 PIX115 PIX116 PIX117 PIX118 PIX119 PIX120 PIX121 PIX122 PIX123
+ PIX124 PIX125 PIX126 PIX127 PIX128 PIX129 PIX130 PIX131 PIX132 PIX133 PIX134 PIX135 PIX136 PIX137
+ PIX138 PIX139 PIX140 PIX141 PIX142 PIX143 PIX144 PIX145 PIX146 PIX147 PIX148 PIX149 PIX150 PIX151
+ PIX152 PIX153 PIX154 PIX155 PIX156 PIX157 PIX158 PIX159 PIX160 PIX161 PIX162 PIX163 PIX164 PIX165
+ PIX166 PIX167 PIX168 PIX169 PIX170 PIX171 PIX172 PIX173 PIX174 PIX175 PIX176 PIX177 PIX178 PIX179
+ PIX180 PIX181 PIX182 PIX183 PIX184 PIX185 PIX186 PIX187 PIX188 PIX189 PIX190 PIX191 PIX192 PIX193
+ PIX194 PIX195 PIX196 PIX197 PIX198 PIX199 PIX200 PIX201 PIX202 PIX203 PIX204 PIX205 PIX206 PIX207
+ PIX208 PIX209 PIX210 PIX211 PIX212 PIX213 PIX214 PIX215 PIX216 PIX217 PIX218 PIX219 PIX220 PIX221
+ PIX222 PIX223 PIX224 PIX225 PIX226 PIX227 PIX228 PIX229 PIX230 PIX231 PIX232 PIX233 PIX234 PIX235
+ PIX236 PIX237 PIX238 PIX239 PIX240 PIX241 PIX242 PIX243 PIX244 PIX245 PIX246 PIX247 PIX248 PIX249
+ PIX250 PIX251 PIX252 PIX253 PIX254 PIX255 DETCOM detector_array selected=89
.ends
.subckt array_condition1 BUS HIGH LOW DETCOM VDD VSS
VCLAMPTAP CLAMPTAP VSS {step}
RCLAMPTAP CLAMPTAP VCLAMP 10k
XARRAY VDD VSS LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH
+ HIGH HIGH HIGH HIGH HIGH PIX0 PIX1 PIX2 PIX3 PIX4 PIX5 PIX6 PIX7 PIX8 PIX9 PIX10 PIX11 PIX12 PIX13
+ PIX14 PIX15 PIX16 PIX17 PIX18 PIX19 PIX20 PIX21 PIX22 PIX23 PIX24 PIX25 PIX26 PIX27 PIX28 PIX29
+ PIX30 PIX31 PIX32 PIX33 PIX34 PIX35 PIX36 PIX37 PIX38 PIX39 PIX40 PIX41 PIX42 PIX43 PIX44 PIX45
+ PIX46 PIX47 PIX48 PIX49 PIX50 PIX51 PIX52 PIX53 PIX54 PIX55 PIX56 PIX57 PIX58 PIX59 PIX60 PIX61
+ PIX62 PIX63 PIX64 PIX65 PIX66 PIX67 PIX68 PIX69 PIX70 PIX71 PIX72 PIX73 PIX74 PIX75 PIX76 PIX77
+ PIX78 PIX79 PIX80 PIX81 PIX82 PIX83 PIX84 PIX85 PIX86 PIX87 PIX88 PIX89 PIX90 PIX91 PIX92 PIX93
+ PIX94 PIX95 PIX96 PIX97 PIX98 PIX99 PIX100 PIX101 PIX102 PIX103 PIX104 PIX105 PIX106 PIX107 PIX108
+ PIX109 PIX110 PIX111 PIX112 PIX113 PIX114 PIX115 PIX116 PIX117 PIX118 PIX119 PIX120 PIX121 PIX122
+ PIX123 PIX124 PIX125 PIX126 PIX127 PIX128 PIX129 PIX130 PIX131 PIX132 PIX133 PIX134 PIX135 PIX136
+ PIX137 PIX138 PIX139 PIX140 PIX141 PIX142 PIX143 PIX144 PIX145 PIX146 PIX147 PIX148 PIX149 PIX150
+ PIX151 PIX152 PIX153 PIX154 PIX155 PIX156 PIX157 PIX158 PIX159 PIX160 PIX161 PIX162 PIX163 PIX164
+ PIX165 PIX166 PIX167 PIX168 PIX169 PIX170 PIX171 PIX172 PIX173 PIX174 PIX175 PIX176 PIX177 PIX178
+ PIX179 PIX180 PIX181 PIX182 PIX183 PIX184 PIX185 PIX186 PIX187 PIX188 PIX189 PIX190 PIX191 PIX192
+ PIX193 PIX194 PIX195 PIX196 PIX197 PIX198 PIX199 PIX200 PIX201 PIX202 PIX203 PIX204 PIX205 PIX206
+ PIX207 PIX208 PIX209 PIX210 PIX211 PIX212 PIX213 PIX214 PIX215 PIX216 PIX217 PIX218 PIX219 PIX220
+ PIX221 PIX222 PIX223 PIX224 PIX225 PIX226 PIX227 PIX228 PIX229 PIX230 PIX231 PIX232 PIX233 PIX234
+ PIX235 PIX236 PIX237 PIX238 PIX239 PIX240 PIX241 PIX242 PIX243 PIX244 PIX245 PIX246 PIX247 PIX248
+ PIX249 PIX250 PIX251 PIX252 PIX253 PIX254 PIX255 COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9
+ COL10 COL11 COL12 COL13 COL14 COL15 BUS VCLAMP switch_array
XDETECTORS PIX0 PIX1 PIX2 PIX3 PIX4 PIX5 PIX6 PIX7 PIX8 PIX9 PIX10 PIX11 PIX12 PIX13 PIX14 PIX15
+ PIX16 PIX17 PIX18 PIX19 PIX20 PIX21 PIX22 PIX23 PIX24 PIX25 PIX26 PIX27 PIX28 PIX29 PIX30 PIX31
+ PIX32 PIX33 PIX34 PIX35 PIX36 PIX37 PIX38 PIX39 PIX40 PIX41 PIX42 PIX43 PIX44 PIX45 PIX46 PIX47
+ PIX48 PIX49 PIX50 PIX51 PIX52 PIX53 PIX54 PIX55 PIX56 PIX57 PIX58 PIX59 PIX60 PIX61 PIX62 PIX63
+ PIX64 PIX65 PIX66 PIX67 PIX68 PIX69 PIX70 PIX71 PIX72 PIX73 PIX74 PIX75 PIX76 PIX77 PIX78 PIX79
+ PIX80 PIX81 PIX82 PIX83 PIX84 PIX85 PIX86 PIX87 PIX88 PIX89 PIX90 PIX91 PIX92 PIX93 PIX94 PIX95
+ PIX96 PIX97 PIX98 PIX99 PIX100 PIX101 PIX102 PIX103 PIX104 PIX105 PIX106 PIX107 PIX108 PIX109
+ PIX110 PIX111 PIX112 PIX113 PIX114 PIX115 PIX116 PIX117 PIX118 PIX119 PIX120 PIX121 PIX122 PIX123
+ PIX124 PIX125 PIX126 PIX127 PIX128 PIX129 PIX130 PIX131 PIX132 PIX133 PIX134 PIX135 PIX136 PIX137
+ PIX138 PIX139 PIX140 PIX141 PIX142 PIX143 PIX144 PIX145 PIX146 PIX147 PIX148 PIX149 PIX150 PIX151
+ PIX152 PIX153 PIX154 PIX155 PIX156 PIX157 PIX158 PIX159 PIX160 PIX161 PIX162 PIX163 PIX164 PIX165
+ PIX166 PIX167 PIX168 PIX169 PIX170 PIX171 PIX172 PIX173 PIX174 PIX175 PIX176 PIX177 PIX178 PIX179
+ PIX180 PIX181 PIX182 PIX183 PIX184 PIX185 PIX186 PIX187 PIX188 PIX189 PIX190 PIX191 PIX192 PIX193
+ PIX194 PIX195 PIX196 PIX197 PIX198 PIX199 PIX200 PIX201 PIX202 PIX203 PIX204 PIX205 PIX206 PIX207
+ PIX208 PIX209 PIX210 PIX211 PIX212 PIX213 PIX214 PIX215 PIX216 PIX217 PIX218 PIX219 PIX220 PIX221
+ PIX222 PIX223 PIX224 PIX225 PIX226 PIX227 PIX228 PIX229 PIX230 PIX231 PIX232 PIX233 PIX234 PIX235
+ PIX236 PIX237 PIX238 PIX239 PIX240 PIX241 PIX242 PIX243 PIX244 PIX245 PIX246 PIX247 PIX248 PIX249
+ PIX250 PIX251 PIX252 PIX253 PIX254 PIX255 DETCOM detector_array selected=89
.ends

* LOOPS
* The 1 GOhm across Cf only gives the integrating loops a DC point. Its pole is near 2 kHz, three
* decades below crossover.
XR4 BUS_R4 OUT_R4 HIGH VDD VSS HIGH loop
XAR4 BUS_R4 HIGH LOW DETCOM VDD VSS array_condition4
XR1 BUS_R1 OUT_R1 HIGH VDD VSS HIGH loop
XAR1 BUS_R1 HIGH LOW DETCOM VDD VSS array_condition1
XI4 BUS_I4 OUT_I4 LOW VDD VSS HIGH loop
XAI4 BUS_I4 HIGH LOW DETCOM VDD VSS array_condition4
RDCI4 BUS_I4 OUT_I4 1G
XI1 BUS_I1 OUT_I1 LOW VDD VSS HIGH loop
XAI1 BUS_I1 HIGH LOW DETCOM VDD VSS array_condition1
RDCI1 BUS_I1 OUT_I1 1G

.control
set num_threads=1
save BUS_R4 xr4.inn v.xr4.vinject#branch BUS_R1 xr1.inn v.xr1.vinject#branch
save BUS_I4 xi4.inn v.xi4.vinject#branch BUS_I1 xi1.inn v.xi1.vinject#branch

* INJECTION
* The pair's gate capacitance is close to the bus load, so the voltage ratio alone reads the margin
* 8 to 50 degrees high. The loop is driven once by the series voltage source and once by a current
* into the same node, and the two ratios give the loop gain (Middlebrook).
alter @v.xr4.vinject[acmag] = 1
alter @v.xr1.vinject[acmag] = 1
alter @v.xi4.vinject[acmag] = 1
alter @v.xi1.vinject[acmag] = 1
ac dec 20 10 1g
set voltage_run = "$curplot"

alter @v.xr4.vinject[acmag] = 0
alter @v.xr1.vinject[acmag] = 0
alter @v.xi4.vinject[acmag] = 0
alter @v.xi1.vinject[acmag] = 0
alter @i.xr4.iinject[acmag] = 1
alter @i.xr1.iinject[acmag] = 1
alter @i.xi4.iinject[acmag] = 1
alter @i.xi1.iinject[acmag] = 1
ac dec 20 10 1g

* LOOP GAIN
* T = (tv ti - 1) / (tv + ti + 2)
let tv_r4 = -{$voltage_run}.v(BUS_R4)/{$voltage_run}.v(xr4.inn)
let ti_r4 = v.xr4.vinject#branch/(1 - v.xr4.vinject#branch)
let t_r4 = (tv_r4*ti_r4 - 1)/(tv_r4 + ti_r4 + 2)
let tv_r1 = -{$voltage_run}.v(BUS_R1)/{$voltage_run}.v(xr1.inn)
let ti_r1 = v.xr1.vinject#branch/(1 - v.xr1.vinject#branch)
let t_r1 = (tv_r1*ti_r1 - 1)/(tv_r1 + ti_r1 + 2)
let tv_i4 = -{$voltage_run}.v(BUS_I4)/{$voltage_run}.v(xi4.inn)
let ti_i4 = v.xi4.vinject#branch/(1 - v.xi4.vinject#branch)
let t_i4 = (tv_i4*ti_i4 - 1)/(tv_i4 + ti_i4 + 2)
let tv_i1 = -{$voltage_run}.v(BUS_I1)/{$voltage_run}.v(xi1.inn)
let ti_i1 = v.xi1.vinject#branch/(1 - v.xi1.vinject#branch)
let t_i1 = (tv_i1*ti_i1 - 1)/(tv_i1 + ti_i1 + 2)

let gain_r4 = db(t_r4)
let gain_r1 = db(t_r1)
let gain_i4 = db(t_i4)
let gain_i1 = db(t_i1)
let phase_r4 = 180/pi*cph(t_r4)
let phase_r1 = 180/pi*cph(t_r1)
let phase_i4 = 180/pi*cph(t_i4)
let phase_i1 = 180/pi*cph(t_i1)

* CROSSOVER AND MARGIN
meas ac fc_r4 when gain_r4=0 fall=1
meas ac fc_r1 when gain_r1=0 fall=1
meas ac fc_i4 when gain_i4=0 fall=1
meas ac fc_i1 when gain_i1=0 fall=1
meas ac ph_r4 find phase_r4 when gain_r4=0 fall=1
meas ac ph_r1 find phase_r1 when gain_r1=0 fall=1
meas ac ph_i4 find phase_i4 when gain_i4=0 fall=1
meas ac ph_i1 find phase_i1 when gain_i1=0 fall=1
meas ac a0_r4 find gain_r4 at=10
meas ac a0_r1 find gain_r1 at=10

let pm_r4 = 180 + ph_r4
let pm_r1 = 180 + ph_r1
let pm_i4 = 180 + ph_i4
let pm_i1 = 180 + ph_i1
let pm_reset_deg = pm_r4
if pm_r1 < pm_r4
  let pm_reset_deg = pm_r1
end
let pm_integrate_deg = pm_i4
if pm_i1 < pm_i4
  let pm_integrate_deg = pm_i1
end
let dc_gain_db = a0_r4
if a0_r1 < a0_r4
  let dc_gain_db = a0_r1
end
let fc_reset_mhz = fc_r1/1e6
if fc_r4 > fc_r1
  let fc_reset_mhz = fc_r4/1e6
end
let fc_integrate_mhz = fc_i1/1e6
if fc_i4 > fc_i1
  let fc_integrate_mhz = fc_i4/1e6
end
echo "pm_reset_condition4_deg = $&pm_r4"
echo "pm_reset_condition1_deg = $&pm_r1"
echo "pm_integrate_condition4_deg = $&pm_i4"
echo "pm_integrate_condition1_deg = $&pm_i1"
echo "pm_reset_deg = $&pm_reset_deg"
echo "pm_integrate_deg = $&pm_integrate_deg"
echo "dc_gain_db = $&dc_gain_db"
echo "fc_reset_mhz = $&fc_reset_mhz"
echo "fc_integrate_mhz = $&fc_integrate_mhz"
.endc

.end
