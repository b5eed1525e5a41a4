# OTA1 layout: finger widths and the output common mode

## What failed

The first drawing of OTA1 passed DRC and LVS, but its extracted netlist did not work as an
amplifier. In the OTA1 noise bench at ss_cold (`signoff sim signoff/adder_modulator.toml
ota1_noise --corner ss_cold`) its open-loop gain was 7.6 dB against 68.1 dB for the schematic.
An operating point of the same deck on both netlists showed why:

| Node | Schematic | First drawing |
|---|---|---|
| OUTP, OUTN | 0.815 V | 0.173 V |
| CMC | 0.752 V | 0.146 V |
| foldp, foldn | 0.456 V | 0.168 V |
| vcn | 1.213 V | 1.301 V |
| nbn | 0.454 V | 0.523 V |

Both outputs sat near ground with CMC near ground too, so the folding sinks drew more than the
PMOS sources and the pair could give, even with the CMFB sinks off.

## Cause

LVS merges parallel fingers and compares each device's total width, so it matched, but the drawing
had other finger widths than the schematic. Of 37 transistors, 12 differed, for example:

| Device | Schematic fingers | First drawing |
|---|---|---|
| xsfp, xsfn (folding sinks) | 9 of 4 um | 4 of 9 um |
| xbn2 (their replica) | 1 of 4 um | 2 of 2 um |
| xscp, xscn (CMFB sinks) | 1 of 2 um | 4 of 0.5 um |
| xinp, xinn | 8 of 20 um | 16 of 10 um |
| xtail, xtpp, xtpn, xbp | 4 um | 8 um |

The kit's models are binned by width and length, and the extracted netlist has one device a
finger. The replica xbn2 sets vbn for one 4 um finger, and the
sinks copy it 9 times only if their fingers are the same. With 9 um sinks against a 2 um replica
the copy was no longer 9 to 1.

## Fix

Every finger is drawn at the schematic's w/nf and l, and a test (`tests/test_layout_ota.py`)
compares each drawn finger with the schematic, device by device. The folding sinks are nine 4 um
fingers each, three a half in three lines, with the inner fingers one pitch from the axis so that a
device with five fingers on one side and four on the other still has its centroid on the axis. The
single bias devices (xbn2, xbc1, xbc2, xbc3, and later xbs and xbd) sit on the axis. The CMFB sinks could not share a
centroid as one finger each, so the schematic now draws each as two 1 um fingers (w=2, nf=2), and
their length was then set again (below). With the CMFB sinks still at 8 um, the extracted OTA1
gave 68.5 dB, a GBW of 20.7 MHz and 5.98 uV from 10 Hz to 10 kHz at ss_cold in the OTA1 noise
bench, against 68.4 dB, 22.1 MHz and 5.98 uV for its schematic.

## The output common mode

The 1 um fingers sink less at the same gate voltage than the one 2 um finger did, and the
switched-capacitor CMFB makes up for it with the output common mode. In the model bench's
integrator run at ss_cold, X1's common mode at the end of the run moved from 0.893 V
(schematic, one 2 um finger at l=8) to 0.919 V (schematic, two 1 um fingers at l=8) and 0.934 V
(extracted), and the model bench stopped at its 20 mV check (0.9288 V before the measured
phase 1). That integrator deck and the startup deck were run on the extracted OTA1 with other
CMFB sinks. "Slow" is X1's common mode minus VCM where the model bench checks it, after a 2 us phase;
"startup" is the largest X1 common-mode error just before a phase ends over cycles 97 to 126 of
the startup bench, which the cm_startup row holds to 20 mV.

| CMFB sinks, refresh reference | Slow, tt / ss_cold / ff_hot | Startup, tt / ss_cold / ff_hot |
|---|---|---|
| two 1 um fingers at l=8, vbn | +20.3 / +28.8 / +2.2 mV | |
| the same at l=7.5, vbn | +4.4 / +14.9 / -16.5 mV | -10.2 / +13.3 / -27.0 mV |
| the same at l=7.25, vbn | -3.5 / +8.0 / -25.8 mV | -15.8 / +8.1 / -32.8 mV |
| the same at l=7.75, vbn | | +10.7 / +18.5 / -19.8 mV |
| one 2 um finger at l=8 (no common centroid), vbn | -8.8 / -7.4 / -17.9 mV | 126 cycles at tt and ss_cold (33 and 27 mV) |
| two 2 um fingers at l=16, like the sinks, vbn | +53.8 / +32.8 / +55.2 mV | 126 cycles at two corners |
| two 1 um fingers at l=8, vbc from a replica at l=8 | -28.5 / -30.6 / -33.2 mV | -24.0 / -27.7 / -24.2 mV |
| two 1 um fingers at l=8, vbc from a replica at l=7.4 | -8.8 / -13.3 / -9.4 mV | -9.1 / -13.9 / -8.1 mV |
| two 1 um fingers at l=8, vbc from a replica at l=7 | +4.6 / -1.4 / +6.8 mV | +2.5 / -4.4 / +6.3 mV |

With the refresh caps referred to vbn, the corners spread by about 40 mV, because the small CMFB
fingers do not track the 4 um by 16 um sink fingers whose replica sets vbn. No length fits both
the model bench's check and the cm_startup row. The sinks' own geometry tracks, but its gate
loads CMC four times as much, and the common mode had not settled after 126 cycles.

## Fix of the common mode

The refresh caps now take their bottom plates to vbc instead of vbn in phase 1. vbc is the gate
voltage of a replica CMFB finger (xbd, 1 um wide) fed with one CMFB finger's share, 1.25 uA, from
one more finger of the PMOS reference (xbs). With a replica of the same length the spread over
the corners fell to under 10 mV, and what was left was an offset of about -25 mV at every corner.
That offset has not been traced to a node. A replica 1 um shorter takes it out, which leaves X1's
common mode within 7 mV of VCM at every corner in both decks. xbs adds 1.25 uA to OTA1's supply.

## A note on nf

Part of the difference between the schematic and the extracted netlist is the schematic's nf.
At ff_hot, the extracted netlist without its capacitors and junction areas, and the schematic
with every nf device written out as separate fingers, both gave -12.9 mV in the slow check,
while the schematic with nf gave -3.9 mV. The kit's models do not treat one device of nf fingers
like nf devices, so the extracted netlist, which has one device a finger, is the one to trust.
