* OTA1 input-referred noise by device, open loop into 1.65 pF a side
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

* in-band noise by device (plots noise1 and noise2)
noise v(outp, outn) vdrive dec 40 10 10k 1
let ota1_inband_uv = 1e6 * inoise_total
print ota1_inband_uv

* densities by device at 10 MHz (plot noise3)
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

* Shares in percent of OTA1's output noise, integrated 10 Hz to 10 kHz (inband) and as density
* at 10 MHz (10meg). The gain is flat in the band, so an output share is also an input-referred share.

* shares in the band
setplot noise2
let output = onoise_total^2
let ota1_inband_pct_xinp = 100 * onoise_total.m.xota1.xinp.msky130_fd_pr__pfet_01v8_lvt^2 / output
let ota1_inband_pct_xinn = 100 * onoise_total.m.xota1.xinn.msky130_fd_pr__pfet_01v8_lvt^2 / output
let ota1_inband_pct_pair = ota1_inband_pct_xinp + ota1_inband_pct_xinn
let ota1_inband_pct_xsfp = 100 * onoise_total.m.xota1.xsfp.msky130_fd_pr__nfet_01v8^2 / output
let ota1_inband_pct_xsfn = 100 * onoise_total.m.xota1.xsfn.msky130_fd_pr__nfet_01v8^2 / output
let ota1_inband_pct_xscp = 100 * onoise_total.m.xota1.xscp.msky130_fd_pr__nfet_01v8^2 / output
let ota1_inband_pct_xscn = 100 * onoise_total.m.xota1.xscn.msky130_fd_pr__nfet_01v8^2 / output
let ota1_inband_pct_sinks = ota1_inband_pct_xsfp + ota1_inband_pct_xsfn + ota1_inband_pct_xscp + ota1_inband_pct_xscn
let ota1_inband_pct_xtpp = 100 * onoise_total.m.xota1.xtpp.msky130_fd_pr__pfet_01v8^2 / output
let ota1_inband_pct_xtpn = 100 * onoise_total.m.xota1.xtpn.msky130_fd_pr__pfet_01v8^2 / output
let ota1_inband_pct_sources = ota1_inband_pct_xtpp + ota1_inband_pct_xtpn
let ota1_inband_pct_xcnp = 100 * onoise_total.m.xota1.xcnp.msky130_fd_pr__nfet_01v8^2 / output
let ota1_inband_pct_xcnn = 100 * onoise_total.m.xota1.xcnn.msky130_fd_pr__nfet_01v8^2 / output
let ota1_inband_pct_xcpp = 100 * onoise_total.m.xota1.xcpp.msky130_fd_pr__pfet_01v8^2 / output
let ota1_inband_pct_xcpn = 100 * onoise_total.m.xota1.xcpn.msky130_fd_pr__pfet_01v8^2 / output
let ota1_inband_pct_cascodes = ota1_inband_pct_xcnp + ota1_inband_pct_xcnn + ota1_inband_pct_xcpp + ota1_inband_pct_xcpn
let ota1_inband_pct_xtail = 100 * onoise_total.m.xota1.xtail.msky130_fd_pr__pfet_01v8^2 / output
let ota1_inband_pct_xtailc = 100 * onoise_total.m.xota1.xtailc.msky130_fd_pr__pfet_01v8^2 / output
let ota1_inband_pct_tail = ota1_inband_pct_xtail + ota1_inband_pct_xtailc
let ota1_inband_pct_xbp = 100 * onoise_total.m.xota1.xbp.msky130_fd_pr__pfet_01v8^2 / output
let ota1_inband_pct_xbpc = 100 * onoise_total.m.xota1.xbpc.msky130_fd_pr__pfet_01v8^2 / output
let ota1_inband_pct_xbn1 = 100 * onoise_total.m.xota1.xbn1.msky130_fd_pr__pfet_01v8^2 / output
let ota1_inband_pct_xbc1 = 100 * onoise_total.m.xota1.xbc1.msky130_fd_pr__pfet_01v8^2 / output
let ota1_inband_pct_xbc4 = 100 * onoise_total.m.xota1.xbc4.msky130_fd_pr__pfet_01v8^2 / output
let ota1_inband_pct_xbnc = 100 * onoise_total.m.xota1.xbnc.msky130_fd_pr__nfet_01v8^2 / output
let ota1_inband_pct_xbn2 = 100 * onoise_total.m.xota1.xbn2.msky130_fd_pr__nfet_01v8^2 / output
let ota1_inband_pct_xbc2 = 100 * onoise_total.m.xota1.xbc2.msky130_fd_pr__nfet_01v8^2 / output
let ota1_inband_pct_xbc3 = 100 * onoise_total.m.xota1.xbc3.msky130_fd_pr__nfet_01v8^2 / output
let ota1_inband_pct_bias = ota1_inband_pct_xbp + ota1_inband_pct_xbpc + ota1_inband_pct_xbn1 + ota1_inband_pct_xbc1 + ota1_inband_pct_xbc4 + ota1_inband_pct_xbnc + ota1_inband_pct_xbn2 + ota1_inband_pct_xbc2 + ota1_inband_pct_xbc3
let ota1_inband_pct_switches = 100 * (onoise_total.m.xota1.xr1p.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xota1.xr1n.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xota1.xr2p.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xota1.xr2n.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xota1.xr3p.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xota1.xr3n.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xota1.xr4p.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xota1.xr4n.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xota1.xr1pp.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xota1.xr1np.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xota1.xr3pp.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xota1.xr3np.msky130_fd_pr__pfet_01v8_lvt^2) / output
let ota1_inband_pct_bias_tree = 100 * (onoise_total.m.xbias.xref.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xbias.xib1.msky130_fd_pr__nfet_01v8^2) / output
print ota1_inband_pct_xinp ota1_inband_pct_xinn ota1_inband_pct_pair ota1_inband_pct_xsfp ota1_inband_pct_xsfn ota1_inband_pct_xscp
print ota1_inband_pct_xscn ota1_inband_pct_sinks ota1_inband_pct_xtpp ota1_inband_pct_xtpn ota1_inband_pct_sources ota1_inband_pct_xcnp
print ota1_inband_pct_xcnn ota1_inband_pct_xcpp ota1_inband_pct_xcpn ota1_inband_pct_cascodes ota1_inband_pct_xtail ota1_inband_pct_xtailc
print ota1_inband_pct_tail ota1_inband_pct_xbp ota1_inband_pct_xbpc ota1_inband_pct_xbn1 ota1_inband_pct_xbc1 ota1_inband_pct_xbc4
print ota1_inband_pct_xbnc ota1_inband_pct_xbn2 ota1_inband_pct_xbc2 ota1_inband_pct_xbc3 ota1_inband_pct_bias ota1_inband_pct_switches
print ota1_inband_pct_bias_tree

* shares at 10 MHz
setplot noise3
let output = onoise_spectrum^2
let ota1_10meg_pct_xinp = 100 * onoise.m.xota1.xinp.msky130_fd_pr__pfet_01v8_lvt^2 / output
let ota1_10meg_pct_xinn = 100 * onoise.m.xota1.xinn.msky130_fd_pr__pfet_01v8_lvt^2 / output
let ota1_10meg_pct_pair = ota1_10meg_pct_xinp + ota1_10meg_pct_xinn
let ota1_10meg_pct_xsfp = 100 * onoise.m.xota1.xsfp.msky130_fd_pr__nfet_01v8^2 / output
let ota1_10meg_pct_xsfn = 100 * onoise.m.xota1.xsfn.msky130_fd_pr__nfet_01v8^2 / output
let ota1_10meg_pct_xscp = 100 * onoise.m.xota1.xscp.msky130_fd_pr__nfet_01v8^2 / output
let ota1_10meg_pct_xscn = 100 * onoise.m.xota1.xscn.msky130_fd_pr__nfet_01v8^2 / output
let ota1_10meg_pct_sinks = ota1_10meg_pct_xsfp + ota1_10meg_pct_xsfn + ota1_10meg_pct_xscp + ota1_10meg_pct_xscn
let ota1_10meg_pct_xtpp = 100 * onoise.m.xota1.xtpp.msky130_fd_pr__pfet_01v8^2 / output
let ota1_10meg_pct_xtpn = 100 * onoise.m.xota1.xtpn.msky130_fd_pr__pfet_01v8^2 / output
let ota1_10meg_pct_sources = ota1_10meg_pct_xtpp + ota1_10meg_pct_xtpn
let ota1_10meg_pct_xcnp = 100 * onoise.m.xota1.xcnp.msky130_fd_pr__nfet_01v8^2 / output
let ota1_10meg_pct_xcnn = 100 * onoise.m.xota1.xcnn.msky130_fd_pr__nfet_01v8^2 / output
let ota1_10meg_pct_xcpp = 100 * onoise.m.xota1.xcpp.msky130_fd_pr__pfet_01v8^2 / output
let ota1_10meg_pct_xcpn = 100 * onoise.m.xota1.xcpn.msky130_fd_pr__pfet_01v8^2 / output
let ota1_10meg_pct_cascodes = ota1_10meg_pct_xcnp + ota1_10meg_pct_xcnn + ota1_10meg_pct_xcpp + ota1_10meg_pct_xcpn
let ota1_10meg_pct_xtail = 100 * onoise.m.xota1.xtail.msky130_fd_pr__pfet_01v8^2 / output
let ota1_10meg_pct_xtailc = 100 * onoise.m.xota1.xtailc.msky130_fd_pr__pfet_01v8^2 / output
let ota1_10meg_pct_tail = ota1_10meg_pct_xtail + ota1_10meg_pct_xtailc
let ota1_10meg_pct_xbp = 100 * onoise.m.xota1.xbp.msky130_fd_pr__pfet_01v8^2 / output
let ota1_10meg_pct_xbpc = 100 * onoise.m.xota1.xbpc.msky130_fd_pr__pfet_01v8^2 / output
let ota1_10meg_pct_xbn1 = 100 * onoise.m.xota1.xbn1.msky130_fd_pr__pfet_01v8^2 / output
let ota1_10meg_pct_xbc1 = 100 * onoise.m.xota1.xbc1.msky130_fd_pr__pfet_01v8^2 / output
let ota1_10meg_pct_xbc4 = 100 * onoise.m.xota1.xbc4.msky130_fd_pr__pfet_01v8^2 / output
let ota1_10meg_pct_xbnc = 100 * onoise.m.xota1.xbnc.msky130_fd_pr__nfet_01v8^2 / output
let ota1_10meg_pct_xbn2 = 100 * onoise.m.xota1.xbn2.msky130_fd_pr__nfet_01v8^2 / output
let ota1_10meg_pct_xbc2 = 100 * onoise.m.xota1.xbc2.msky130_fd_pr__nfet_01v8^2 / output
let ota1_10meg_pct_xbc3 = 100 * onoise.m.xota1.xbc3.msky130_fd_pr__nfet_01v8^2 / output
let ota1_10meg_pct_bias = ota1_10meg_pct_xbp + ota1_10meg_pct_xbpc + ota1_10meg_pct_xbn1 + ota1_10meg_pct_xbc1 + ota1_10meg_pct_xbc4 + ota1_10meg_pct_xbnc + ota1_10meg_pct_xbn2 + ota1_10meg_pct_xbc2 + ota1_10meg_pct_xbc3
let ota1_10meg_pct_switches = 100 * (onoise.m.xota1.xr1p.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xota1.xr1n.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xota1.xr2p.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xota1.xr2n.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xota1.xr3p.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xota1.xr3n.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xota1.xr4p.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xota1.xr4n.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xota1.xr1pp.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xota1.xr1np.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xota1.xr3pp.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xota1.xr3np.msky130_fd_pr__pfet_01v8_lvt^2) / output
let ota1_10meg_pct_bias_tree = 100 * (onoise.m.xbias.xref.msky130_fd_pr__nfet_01v8^2 + onoise.m.xbias.xib1.msky130_fd_pr__nfet_01v8^2) / output
print ota1_10meg_pct_xinp ota1_10meg_pct_xinn ota1_10meg_pct_pair ota1_10meg_pct_xsfp ota1_10meg_pct_xsfn ota1_10meg_pct_xscp
print ota1_10meg_pct_xscn ota1_10meg_pct_sinks ota1_10meg_pct_xtpp ota1_10meg_pct_xtpn ota1_10meg_pct_sources ota1_10meg_pct_xcnp
print ota1_10meg_pct_xcnn ota1_10meg_pct_xcpp ota1_10meg_pct_xcpn ota1_10meg_pct_cascodes ota1_10meg_pct_xtail ota1_10meg_pct_xtailc
print ota1_10meg_pct_tail ota1_10meg_pct_xbp ota1_10meg_pct_xbpc ota1_10meg_pct_xbn1 ota1_10meg_pct_xbc1 ota1_10meg_pct_xbc4
print ota1_10meg_pct_xbnc ota1_10meg_pct_xbn2 ota1_10meg_pct_xbc2 ota1_10meg_pct_xbc3 ota1_10meg_pct_bias ota1_10meg_pct_switches
print ota1_10meg_pct_bias_tree
.endc
.end
