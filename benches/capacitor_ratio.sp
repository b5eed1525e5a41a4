* Coefficient capacitor ratios of both integrators from the charge each array passes

.include ../cells/int1_network.spice
.include ../cells/int2_network.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vcm vcm 0 0.9
vrefn vrefn 0 0.5
von on 0 0.9
vhigh high 0 {vdd}
vlow low 0 0

* Each array is driven by a 1 V AC source on its free plate while its other plate is held by a
* DC source at its working level. The held source's current is then jwC of that array alone,
* through the same switches as in operation.

* Cs1 in phase 2, input plate driven, top plates held at VCMI
vina ina 0 dc 0.9 ac 1
vcmia vcmia 0 0.5
vspa spa 0 0.5
vxpa xpa 0 0.9
xneta vdda 0 vddd 0 ina vcm vcm vcmia vcm vrefn spa spa xpa on low high low high high low high low
+ high high high high high high high high int1_network

* seven DAC elements in phase 1, every SEL high, summing node held
vrefpb refpb 0 dc 1.3 ac 1
vspb spb 0 0.5
vxpb xpb 0 0.9
xnetb vdda 0 vddd 0 vcm vcm vcm vcm refpb vrefn spb spb xpb on high low high low low high low high
+ high high high high high high high high int1_network

* Cf1, output plate driven, summing node held
vspc spc 0 0.5
vxpc xpc 0 dc 0.9 ac 1
xnetc vdda 0 vddd 0 vcm vcm vcm vcm vcm vrefn spc spc xpc on high low high low low high low high
+ high high high high high high high high int1_network

* Cs2 in phase 2, X1 plate driven, top plates held at VCMI
vx1d x1d 0 dc 0.9 ac 1
vcmid vcmid 0 0.5
vspd spd 0 0.5
vxpd xpd 0 0.9
xnetd vdda 0 vddd 0 x1d vcm vcm vcmid spd spd xpd on low high low high high low high low high int2_network

* Cf2, output plate driven, summing node held
vspe spe 0 0.5
vxpe xpe 0 dc 0.9 ac 1
xnete vdda 0 vddd 0 vcm vcm vcm vcm spe spe xpe on high low high low low high low high high int2_network

.ac lin 1 1k 1k

.control
run
let w = 2 * pi * 1k
let cs1 = mag(i(vcmia)) / w
let cdac = mag(i(vspb)) / w / 7
let cf1 = mag(i(vspc)) / w
let cs2 = mag(i(vcmid)) / w
let cf2 = mag(i(vspe)) / w
let dac_ratio_error_pct = abs(100 * (8 * cdac / cs1 - 1))
let int1_ratio_error_pct = abs(100 * (cs1 / cf1 - 1))
let int2_ratio_error_pct = abs(100 * (cs2 / cf2 - 1))
let cs1_pf = cs1 * 1e12
let cs2_ff = cs2 * 1e15
print dac_ratio_error_pct int1_ratio_error_pct int2_ratio_error_pct cs1_pf cs2_ff
.endc
.end
