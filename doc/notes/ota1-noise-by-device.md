# OTA1 noise by device

OTA1's noise should come from its input pair. The first cut had it the other way round: the folding sinks made almost nine tenths of the in-band noise and three quarters of the white floor, so OTA1 was near three times its 18 uV budget. We now run the sinks and the output sources at low gm for the same currents, give the pair twice its gate area, and the pair now makes about half of OTA1's in-band noise.

## Testbench

`benches/ota1_noise.sp` puts OTA1 open loop into 1.65 pF a side, as the model bench's `ota_deck` does, and runs `.noise` without KLU. With a points-per-summary argument of 1, ngspice keeps each device's contribution as its own vector, `onoise_total.<device>` in the integrated plot and `onoise.<device>` in the density plot. The testbench prints, as `name = value`:

| Figure | Meaning |
|---|---|
| `ota1_inband_uv` | input-referred noise integrated from 10 Hz to 10 kHz, uV rms |
| `ota1_white_nv` | white floor of a W + K/f fit from 1 MHz to the lower of 20 MHz and the GBW, nV/rtHz, fitted as the model bench fits it |
| `ota1_density_10meg_nv` | input-referred density at 10 MHz |
| `ota1_inband_pct_<device>` | each device's share of the output noise integrated over the band, in percent |
| `ota1_10meg_pct_<device>` | each device's share of the output density at 10 MHz |
| `..._pair`, `_sinks`, `_sources`, `_cascodes`, `_tail`, `_bias`, `_switches`, `_bias_tree` | the same shares summed by group |
| `ota1_gain_db`, `ota1_gbw_hz`, `ota1_supply_ua` | open-loop gain, unity-gain frequency and supply current |

The gain is flat over the band, so an output share is also the input-referred share. The tail, the bias devices and the bias tree drive both sides alike and show up near zero, because only the differential output is read.

## Cause

The sinks were w=12 l=2 (15 uA) and w=8 l=2 (10 uA) on each side, at about 0.14 V of overdrive. Their gm on each side was 0.31 mS against 0.23 mS for one pair device, and at l=2 their flicker noise was far above the pair's. The PMOS output sources (l=2) added about a tenth of the white floor.

## Changes

Currents are the same as before. OTA1 draws 59.5 uA at tt in the open-loop testbench, against 59.7 uA.

| Devices | Before | After | Why |
|---|---|---|---|
| xsfp, xsfn (fixed sinks) | w=12 l=2 nf=6, 15 uA | w=36 l=16 nf=9, 22.5 uA | about 0.25 V of overdrive and a long channel, for low gm and low flicker |
| xscp, xscn (CMFB sinks) | w=8 l=2 nf=4, 10 uA | w=2 l=8, about 2.5 uA | most of the current moves to the fixed sinks; the gate area on CMC stays that of the first cut |
| xbn2 (replica sink) | w=2 l=2 | w=4 l=16 | one finger of xsfp, still 1/10 of a folding node |
| xbc3 (vcp branch) | w=1 l=2 | w=2 l=16 | mirrors vbn at the new length |
| xbc2 (vcn diode) | w=0.42 l=6 | w=0.42 l=12 | raises the folding nodes from about 0.25 V to about 0.43 V for the sinks' larger Vdsat |
| xcnp, xcnn, xbnc (NMOS cascodes) | l=0.5 | l=1, W doubled | less flicker from the cascodes, which reaches the output at ff_hot where the pair's drain resistance is low |
| xbp, xtail, xtpp, xtpn, xbn1, xbc1 (mirrors on IB) | l=2 | l=4, W doubled | a quarter of the sources' flicker; every mirror on IB keeps one length, so the ratios hold |
| xinp, xinn (input pair) | w=80 l=0.5 nf=4 | w=160 l=0.5 nf=8 | half the pair's own flicker, and 9 % more gm |

The CMFB sinks were first made long as well (w=16 l=16). That put 512 um2 of gate on CMC (32 um2 before) against the 100 fF sense and refresh capacitors, and from an operating point with CMC near 0 V the common-mode loop had not brought X1 to VCM after the model bench's twelve reset cycles (X1 at 1.74 V). A CMFB sink with the first cut's gate area carries only about 2.5 uA at l=8, so the fixed sinks take the rest.

The output sources keep the overdrive of the IB line (about 0.17 V). More overdrive would need their own bias, and at ss_cold the sources have only 0.27 V of Vds left under vcp. We lengthened them instead, which lowers their flicker but not their thermal noise. Note that xbc3 now sits below its Vdsat at ss_cold (vcp at 0.16 V), which lowers the vcp branch current from about 1.0 to 0.95 uA there.

## Results

OTA1's input-referred noise from `signoff sim signoff/adder_modulator.toml ota1_noise --corner C`, schematic. Before is the OTA of commit 3b610f2, after is this change. Shares are in percent of the output noise.

| Corner | OTA | In band, uV rms | White floor, nV/rtHz | Pair | Sinks | Sources | Cascodes | Pair at 10 MHz | Sinks at 10 MHz | Sources at 10 MHz |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | before | 21.8 | 23.7 | 8 | 87 | 3 | 2 | 15 | 73 | 11 |
| tt | after | 6.1 | 17.4 | 51 | 34 | 11 | 5 | 25 | 57 | 17 |
| ss_cold | before | 21.6 | 21.6 | 8 | 88 | 3 | 1 | 15 | 74 | 11 |
| ss_cold | after | 6.0 | 16.0 | 53 | 34 | 10 | 4 | 24 | 59 | 16 |
| ff_hot | before | 22.3 | 27.7 | 7 | 87 | 4 | 2 | 17 | 72 | 11 |
| ff_hot | after | 6.4 | 20.2 | 46 | 32 | 12 | 10 | 27 | 55 | 17 |

In the band the pair now makes about half of the noise, and the sinks a third (the fixed sinks 25 %, the CMFB sinks 9 % at tt). The white floor fell by about a quarter but is still set by the sinks (57 % at 10 MHz at tt). Their overdrive is limited by the pair's own Vds at ff_hot (0.22 V, with the tail at 0.67 V), so a lower white floor needs more pair gm rather than quieter sinks.

The model bench (`signoff sim signoff/adder_modulator.toml model --corner C`) gives:

| Corner | sndr_db before | sndr_db after | OTA1 flicker before | OTA1 flicker after | OTA1 thermal before | OTA1 thermal after |
|---|---|---|---|---|---|---|
| tt | 75.58 | 81.23 | 72 % | 20 % | 14 % | 32 % |
| ss_cold | 75.89 | 81.82 | 75 % | 22 % | 11 % | 25 % |
| ff_hot | 75.07 | 80.28 | 67 % | 17 % | 19 % | 37 % |
| ss, 1.62 V, 85 C | not run | 80.93 | | 19 % | | 29 % |

The percentages are shares of the modulator's in-band noise power as the model bench prints them.
OTA1's thermal noise, sampled and folded into the band, is now its larger part, and kT/C of integrator 1 is about 40 % of the total at tt.

The pair's larger gate raises OTA1's Cp from 106 to 191 fF at tt, and integrator 1's phase margin falls from 84 to 72 degrees, inside the 65 to 75 degrees that the architecture asks for.

## Headroom at X1's peak

`benches/operating_point.sp` has a swing phase after its run window: codes 3 and 4 in fours swing X1 between about -0.18 and +0.22 V differential at the sampling edges. It prints the smallest folding-node voltage (the sinks' Vds) and the smallest VDDA less srcp or srcn (the sources' |Vds|) over that phase, switch kicks included.

| Corner | ota1_sink_vds_peak | sink Vdsat | ota1_source_vds_peak | source Vdsat |
|---|---|---|---|---|
| tt | 0.402 V | 0.256 V | 0.329 V | 0.175 V |
| ss_cold | 0.405 V | 0.235 V | 0.274 V | 0.167 V |
| ff_hot | 0.421 V | 0.302 V | 0.375 V | 0.191 V |
| ss, 1.62 V, 85 C | 0.494 V | 0.304 V | 0.346 V | 0.193 V |

The Vdsat columns are the operating point of the open-loop testbench, since .meas can't read a device's Vdsat during the transient. The folding nodes hardly move with X1, because the cascodes hold them.

The rows `ota1_sink_headroom` (at least 0.35 V) and `ota1_source_headroom` (at least 0.25 V) hold these figures about 50 mV over the largest Vdsat of each, and `ota1_noise_from_pair` (at least 40 %) keeps the pair the largest part of OTA1's in-band noise.

## The narrow-pair fault

The planted fault `ota1_narrow_pair` drops a zero from the pair's width (w=16 for 160). With the quiet sinks that slip costs only about 3 dB: the model gives 78.26 dB at tt and 77.8 dB at ff_hot with it, so the 74 dB `sndr` row no longer catches it. It was then aimed at the `sndr_worst_corner` row (80 dB), which it failed at both corners, and later at the much cheaper `ota1_inband_noise_ss_cold` row (see the note on OTA1's in-band noise rows). A forty-fold slip (w=4) would still fail `sndr`, by 0.4 dB at ff_hot.
