* Loop gain of both integrators in each phase, and OTA1 open loop

.include ../cells/ota.spice
.include ../cells/ota2.spice
.include ../cells/bias_tree.spice
.include ../cells/int1_network.spice
.include ../cells/int2_network.spice

* supplies, references and logic levels
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vcm vcm 0 0.9
vcmi vcmi 0 0.5
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
vhigh sel_high 0 {vdd}
vlow sel_low 0 0
vin1 inp_src 0 0.9
rin1 inp_src inp 1k
vin2 inn_src 0 0.9
rin2 inn_src inn 1k

* static phases
vph1on ph1on 0 {vdd}
vph1off ph1off 0 0

* bias trees, one for each phase set and one for the open-loop OTA
ibias1 vdda ibias1 5u
xbias1 vdda 0 ibias1 ib1a ib2c bias_tree
ibias2 vdda ibias2 5u
xbias2 vdda 0 ibias2 ib1b ib2d bias_tree
ibias3 vdda ibias3 5u
xbias3 vdda 0 ibias3 ib1e vdda bias_tree

* integrator 1 in phase 1, loaded by two adder units a side
xneta vdda 0 vddd 0 inp inn vcm vcmi vrefp vrefn spa sna opa ona ph1on ph1off ph1on ph1off ph1off ph1on ph1off ph1on
+ sel_low sel_low sel_low sel_high sel_high sel_high sel_high vddd int1_network
xotaa vdda 0 gatena gatepa opa ona ib1a vcm cmca ph1on ph1off ph1off ph1on ota
xadap1 opa vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xadap2 opa vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xadan1 ona vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xadan2 ona vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
cwspa spa 0 10f
cwsna sna 0 10f
cwopa opa 0 20f
cwona ona 0 20f

* integrator 1 in phase 2, loaded by Cs2 of integrator 2
xnetb vdda 0 vddd 0 inp inn vcm vcmi vrefp vrefn spb snb opb onb ph1off ph1on ph1off ph1on ph1on ph1off ph1on ph1off
+ sel_low sel_low sel_low sel_high sel_high sel_high sel_high vddd int1_network
xotab vdda 0 gatenb gatepb opb onb ib1b vcm cmcb ph1off ph1on ph1on ph1off ota
xcs2p1 opb vcmi sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcs2p2 opb vcmi sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcs2n1 onb vcmi sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcs2n2 onb vcmi sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
cwspb spb 0 10f
cwsnb snb 0 10f
cwopb opb 0 20f
cwonb onb 0 20f

* integrator 2 in phase 1, loaded by one adder unit a side
xnetc vdda 0 vddd 0 vcm vcm vcm vcmi spc snc opc onc ph1on ph1off ph1on ph1off ph1off ph1on ph1off ph1on vddd int2_network
xotac vdda 0 gatenc gatepc opc onc ib2c vcm cmcc ph1on ph1off ph1off ph1on ota2
xadcp opc vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xadcn onc vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
cwspc spc 0 10f
cwsnc snc 0 10f
cwopc opc 0 20f
cwonc onc 0 20f

* integrator 2 in phase 2, no load but its wiring
xnetd vdda 0 vddd 0 vcm vcm vcm vcmi spd snd opd ond ph1off ph1on ph1off ph1on ph1on ph1off ph1on ph1off vddd int2_network
xotad vdda 0 gatend gatepd opd ond ib2d vcm cmcd ph1off ph1on ph1on ph1off ota2
cwspd spd 0 10f
cwsnd snd 0 10f
cwopd opd 0 20f
cwond ond 0 20f

* loop breaks
* A differential AC source in series with each OTA gate. The summing node drives
* a few pF and the gate about 0.1 pF, so the injection reads the loop gain directly.
vipa gatepa spa dc 0 ac 0.5
vina gatena sna dc 0 ac -0.5
vipb gatepb spb dc 0 ac 0.5
vinb gatenb snb dc 0 ac -0.5
vipc gatepc spc dc 0 ac 0.5
vinc gatenc snc dc 0 ac -0.5
vipd gatepd spd dc 0 ac 0.5
vind gatend snd dc 0 ac -0.5

* operating-point bleeds
* The summing nodes and CMC have no DC path in a held phase. 1 Gohm bleeds give them
* the levels that the switched circuit settles to (outputs at VCM, summing nodes at
* VCMI, CMC at vbn plus the output CM error) and sit four decades below the crossovers.
.subckt bleed outp outn sump sumn cmc shift=0.2
vlp outp lp 0.4
rlp lp sump 1g
vln outn ln 0.4
rln ln sumn 1g
rmp outp mid 1g
rmn outn mid 1g
vsh mid cmcref {shift}
rcm cmcref cmc 1g
.ends
xbleeda opa ona spa sna cmca bleed
xbleedb opb onb spb snb cmcb bleed
xbleedc opc onc spc snc cmcc bleed
xbleedd opd ond spd snd cmcd bleed

* OTA1 open loop into 1.65 pF a side, DC feedback through 1 GH
xotae vdda 0 ine ipe ope one ib1e vcm cmce ph1on ph1off ph1off ph1on ota
cle1 ope 0 1.65p
cle2 one 0 1.65p
lfe1 ope fe1 1g
vse1 fe1 ipe 0.4
lfe2 one fe2 1g
vse2 fe2 ine 0.4
cie1 ipe ae1 1
vae1 ae1 vcmi dc 0 ac -0.5
cie2 ine ae2 1
vae2 ae2 vcmi dc 0 ac 0.5
xbleede ope one vdda vdda cmce bleed

.control
op
foreach tag a b c d e
  let shift = v(vcm) - v(xota{$tag}.vbn)
  alter @v.xbleed{$tag}.vsh[dc] = shift
end
ac dec 40 1k 1g

let ta = -(v(spa) - v(sna)) / (v(gatepa) - v(gatena))
let tb = -(v(spb) - v(snb)) / (v(gatepb) - v(gatenb))
let tc = -(v(spc) - v(snc)) / (v(gatepc) - v(gatenc))
let td = -(v(spd) - v(snd)) / (v(gatepd) - v(gatend))
let ae = (v(ope) - v(one)) / (v(ipe) - v(ine))
let maga = db(ta)
let phasea = 180 / pi * cph(ta)
meas ac fca when maga=0 fall=1
meas ac pha find phasea at=$&fca
let magb = db(tb)
let phaseb = 180 / pi * cph(tb)
meas ac fcb when magb=0 fall=1
meas ac phb find phaseb at=$&fcb
let magc = db(tc)
let phasec = 180 / pi * cph(tc)
meas ac fcc when magc=0 fall=1
meas ac phc find phasec at=$&fcc
let magd = db(td)
let phased = 180 / pi * cph(td)
meas ac fcd when magd=0 fall=1
meas ac phd find phased at=$&fcd
let mage = db(ae)
meas ac gain_db find mage at=1k
meas ac fe when mage=0 fall=1

let int1_pm_phi1_deg = 180 + pha
let int1_pm_phi2_deg = 180 + phb
let int2_pm_phi1_deg = 180 + phc
let int2_pm_phi2_deg = 180 + phd
let int1_pm_deg = 0.5 * (int1_pm_phi1_deg + int1_pm_phi2_deg - abs(int1_pm_phi1_deg - int1_pm_phi2_deg))
let int2_pm_deg = 0.5 * (int2_pm_phi1_deg + int2_pm_phi2_deg - abs(int2_pm_phi1_deg - int2_pm_phi2_deg))
let int1_fc_phi1_mhz = fca / 1e6
let int1_fc_phi2_mhz = fcb / 1e6
let int2_fc_phi1_mhz = fcc / 1e6
let int2_fc_phi2_mhz = fcd / 1e6
let gbw_mhz = fe / 1e6
print int1_pm_deg int2_pm_deg int1_pm_phi1_deg int1_pm_phi2_deg int2_pm_phi1_deg int2_pm_phi2_deg
print int1_fc_phi1_mhz int1_fc_phi2_mhz int2_fc_phi1_mhz int2_fc_phi2_mhz gbw_mhz gain_db
.endc
.end
