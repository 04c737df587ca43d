# Magic script errors hidden

## Failure

In the first CI run of the drawn core the planted layout fault was not caught. Its patch still
named a drawing procedure that had since been renamed, so Magic stopped on "invalid command name",
yet `make layout` succeeded and LVS passed on the GDS files of the clean build.

## Cause

Magic exits with status 0 when its startup script stops on an error, and the old GDS files stayed
in build/layout/.

## Fix

The layout rule of the Makefile removes the five GDS files before it runs Magic and fails unless
all five are written again. The patch was made again against the current script.
