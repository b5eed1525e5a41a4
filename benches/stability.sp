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

* integrator 1 in phase 2, loaded by Cs2 of integrator 2
xnetb vdda 0 vddd 0 inp inn vcm vcmi vrefp vrefn spb snb opb onb ph1off ph1on ph1off ph1on ph1on ph1off ph1on ph1off
+ sel_low sel_low sel_low sel_high sel_high sel_high sel_high vddd int1_network
xotab vdda 0 gatenb gatepb opb onb ib1b vcm cmcb ph1off ph1on ph1on ph1off ota
xcs2p1 opb vcmi sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcs2p2 opb vcmi sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcs2n1 onb vcmi sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcs2n2 onb vcmi sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75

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
* Each summing node reaches its OTA gate through a series voltage injector and a zero-volt
* current sense, with a current injector on the junction. A first AC run drives the voltage
* injectors and a second the current injectors, both differentially, and analysis/loop_gain.py
* combines the two. Voltage injection alone reads high in Phi2, where the summing node sees only Cf.
.subckt break sump sumn gatep gaten
vip jp sump dc 0 ac 0.5
vin jn sumn dc 0 ac -0.5
vsp jp gatep dc 0
vsn jn gaten dc 0
iip 0 jp dc 0 ac 0
iin 0 jn dc 0 ac 0
.ends
xbreaka spa sna gatepa gatena break
xbreakb spb snb gatepb gatenb break
xbreakc spc snc gatepc gatenc break
xbreakd spd snd gatepd gatend break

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

* voltage injection, and OTA1 open loop
ac dec 40 1k 1g
let ae = (v(ope) - v(one)) / (v(ipe) - v(ine))
let mage = db(ae)
meas ac gain_db find mage at=1k
meas ac fe when mage=0 fall=1
let gbw_mhz = fe / 1e6
print gbw_mhz gain_db
foreach tag a b c d
  let vx_{$tag} = v(sp{$tag}) - v(sn{$tag})
  let vy_{$tag} = v(xbreak{$tag}.jp) - v(xbreak{$tag}.jn)
end
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata stability_voltage.txt vx_a vy_a vx_b vy_b vx_c vy_c vx_d vy_d

* current injection
foreach tag a b c d
  alter @v.xbreak{$tag}.vip[acmag] = 0
  alter @v.xbreak{$tag}.vin[acmag] = 0
  alter @i.xbreak{$tag}.iip[acmag] = 0.5
  alter @i.xbreak{$tag}.iin[acmag] = -0.5
end
ac dec 40 1k 1g
foreach tag a b c d
  let ix_{$tag} = i(v.xbreak{$tag}.vin) - i(v.xbreak{$tag}.vip)
  let iy_{$tag} = i(v.xbreak{$tag}.vsp) - i(v.xbreak{$tag}.vsn)
end
wrdata stability_current.txt ix_a iy_a ix_b iy_b ix_c iy_c ix_d iy_d
.endc
.end
