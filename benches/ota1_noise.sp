* OTA1 input-referred noise, open loop into 1.65 pF a side
.include ../cells/ota.spice
.include ../cells/bias_tree.spice

vdda vdda 0 {vdd}
vdda1 vdda1 0 {vdd}
vcm vcm 0 0.9
vcmi vcmi 0 0.5
vph1on ph1on 0 {vdd}
vph1off ph1off 0 0
ibias vdda ibias 5u
xbias vdda 0 ibias ib1 ib2 bias_tree
* OTA2's mirror output, parked
vib2 vdda ib2 0

* input through 1 F, DC feedback from each output to the opposite input through 1 GH
vdrive drive 0 dc 0 ac 1
eap ap vcmi drive 0 0.5
ean an vcmi drive 0 -0.5
cip inp ap 1
cin inn an 1
lfp outp fp 1g
vfp fp inn 0.4
lfn outn fn 1g
vfn fn inp 0.4

* The SC common-mode loop has no DC point. A 1 Gohm bleed holds CMC at vbn plus the output
* common-mode error, with vbn found by a first operating point.
rbleedp outp mid 1g
rbleedn outn mid 1g
vshift mid cmcref 0.2
rbleed cmcref cmc 1g

xota1 vdda1 0 inp inn outp outn ib1 vcm cmc ph1on ph1off ph1off ph1on ota
cloadp outp 0 1.65p
cloadn outn 0 1.65p

* no KLU, which breaks .noise
.options reltol=1e-7 vntol=1e-12 abstol=1e-16

.control
op
let ota1_supply_ua = -1e6 * i(vdda1)
print ota1_supply_ua
let shift = v(vcm) - v(xota1.vbn)
alter @vshift[dc] = shift

* gain and unity-gain frequency
ac dec 20 10 1g
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_db = db(gain)
meas ac ota1_gbw_hz when gain_db=0 fall=1
let ota1_gain_db = gain_db[0]
print ota1_gain_db

* in-band noise (plots noise1 and noise2)
noise v(outp, outn) vdrive dec 40 10 10k 1
let ota1_inband_uv = 1e6 * inoise_total
print ota1_inband_uv

* density at 10 MHz (plot noise3)
noise v(outp, outn) vdrive lin 1 10meg 10meg 1
let ota1_density_10meg_nv = 1e9 * inoise_spectrum
print ota1_density_10meg_nv

* White floor of a W + K/f fit weighted by 1/S, from 1 MHz to the lower of 20 MHz and the GBW, as
* the model bench fits it, so that the flicker left at a few MHz stays out (plots noise4 and noise5)
noise v(outp, outn) vdrive dec 20 1meg 20meg
setplot noise4
let inside = frequency le ac1.ota1_gbw_hz
let density = inoise_spectrum^2
let weight = inside / density
let count = length(frequency)
let saa = mean(weight^2) * count
let sab = mean(weight^2 / frequency) * count
let sbb = mean(weight^2 / frequency^2) * count
let sa = mean(weight) * count
let sb = mean(weight / frequency) * count
let ota1_white_nv = 1e9 * sqrt((sa * sbb - sab * sb) / (saa * sbb - sab^2))
print ota1_white_nv
.endc
.end
