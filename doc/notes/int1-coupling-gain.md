# Gain error from the array's plate coupling

## Failure

With the drawn first integrator the loop's worst level error rose from 0.0082 to 0.0261 % FS on
the schematics to 0.3008 to 0.3695 % FS (CI run of commit 97769ed), still under the 0.5 % of the
mean_code rows. The error is near zero at the middle level and grows with the input, so it is a
gain error of about 0.6 %.

## Cause

The flat extraction of sakmod_int1 couples the sampling bottom plate BSP to the top plate TPP by
13.47 fF (BSN to TPN 12.47 fF), which adds 1.2 % to the 1.10 pF of Cs1. Each DAC bottom plate
couples to its top plate by only about 1.06 fF (0.67 % of the DAC). Full scale is set by the
ratio of the DAC to Cs1, so the two differ by about 0.55 %.

## Fix

Not made yet, listed in signoff/pending (int1-coupling-gain). The array routing must give the
Cs1 units and the DAC units the same bottom-to-top coupling a unit, for example by shielding the
BSP and BSN tracks from the top-plate lines or by drawing every unit's bottom-plate tab and track
crossing alike.
