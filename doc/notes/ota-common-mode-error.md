# OTA output common mode off by 66 mV

## What failed

The first OTA1 put its output common mode at 0.834 V at tt instead of VCM (0.9 V), with the switched-capacitor CMFB holding its control node 90 mV below the reference it is refreshed to.

## Cause

The SC CMFB makes the control node follow the reference (vbn) plus the output common-mode error, one for one. Any current that the fixed sinks, the tail and the output sources get wrong must be made up by the CMFB devices, and every microampere of that costs about 10 mV of common mode. Two things put the currents off by about 20%:

- The mirrors used unlike widths (a 2 um reference beside 12 um sinks), and the kit's narrow-width effect moves the threshold between them.
- The reference devices sat at a Vds several hundred millivolts away from the devices that copy them.

## Fix

Every mirror is now built from fingers of one width (nf), the PMOS reference is cascoded with the same gate bias and current density as the output sources, and the sink reference is a replica of one folding node (its own cascode at the output cascode's density on top of a sink finger). The output common-mode error in the open-loop testbench is now within 10 mV at tt, ss_cold and ff_hot.
