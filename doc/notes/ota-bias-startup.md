# OTA bias that started 3 us late

## What failed

In the start-up testbench the OTA1 sink reference (vbn) stayed near 0.46 V for about 3 us after the supply ramp ended and then jumped to 0.70 V. The CMFB followed it, and releasing reset during that time threw the output common mode 390 mV off VCM.

## Cause

The PMOS cascode gate (vcp) is made by a weak diode whose current is sunk by a device on vbn, while vbn was fed through a PMOS cascode on vcp. With vcp high the cascode stayed off, so vbn got no current and could not pull vcp down. The two nodes held each other in a second, almost stable state that only leakage broke.

## Fix

The PMOS that feeds the vbn replica is no longer cascoded, so vbn comes up from the reference current alone and vcp follows. The longer channel (2 um) keeps its error from the missing cascode to a few millivolts of output common mode.
