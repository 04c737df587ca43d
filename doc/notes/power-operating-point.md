# Power bench operating point

## What failed

The power bench carries the logic as kit standard cells. Started from zero with a supply ramp, as
the loop is, it stopped at 60 to 70 ns with "timestep too small" at the reference node, with
trapezoidal and with gear integration. Started from an operating point with the supplies on, the
4 MHz run got through; the 1 MHz run of the CI run of commit e84f5f4 stopped in the operating point
itself (gmin and source stepping, then the transient operating point, failed).

## Cause

The switched-capacitor nodes and the standard-cell flops have no unique operating point, and the
stepping methods do not converge from every start.

## Fix

The bench starts from zero with a supply ramp and uic, as the loop does, with PD raised at 220 ns so
the standard-cell flops see a reset before the release. It needs no operating point. With trtol 1
(see power-wake-count.md) the tt runs in both modes reach their end; the figures are in the README.
