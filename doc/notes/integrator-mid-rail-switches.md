# Integrator settling at ss_cold with standard-threshold switches

## What failed

With every transmission gate built from nfet_01v8 and pfet_01v8, integrator 1 settled in 187 ns at tt but took 719 ns at ss_cold (1.62 V, 0 C), and integrator 2 took 391 ns. The output waveform at ss_cold had a clean first part and then a slow tail with a time constant near 115 ns, four times the loop's own.

## Cause

The switches that connect the input plates of Cs1 and Cs2 to VCM in phase 1 sit at 0.9 V. At ss_cold the NMOS half has about 0.7 V of gate drive against a threshold near 0.7 V, and the pfet_01v8 half has 0.9 V against a threshold above 1 V, so both halves were nearly off. The bottom plate of Cs1 then reached VCM through hundreds of kilohms, and that RC set the tail. The DAC, reset and CMFB switches at VCM had the same weakness.

## Fix

Every switch that passes a level near mid-rail (input, VCM, X1, reset and CMFB transmission gates, and the VREFP switches) now uses nfet_01v8_lvt at 0.15 um and pfet_01v8_lvt at 0.35 um. Switches that only pass VCMI or VREFN (0.5 V) keep standard NMOS, which also keeps the leakage of the summing-node switches low while an integrator holds. Settling at ss_cold became 212 ns for integrator 1 and 168 ns for integrator 2.
