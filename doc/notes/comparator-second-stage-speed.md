# Slow second stage in the lean comparator

## What failed

To lower the offset spread of the lean comparator, its second-stage devices were lengthened from
0.5 um to 1 um. At the slow corner the threshold testbench then gave a threshold_gain of 0.924 and
a largest error of 75.5 mV referred to u, against 1.006 and 20.1 mV with 0.5 um devices. The
30-sample comparator run at tt gave a sigma of 4.91 mV, the same as with 0.5 um devices (4.90 mV).

## Cause

The longer devices load DL and DR more and regenerate later, so each comparator decides later and
the gate charge drawn by the others divides the summer signal further (see
comparator-summer-kickback.md). The second stage contributes little to the offset, so the longer
devices bought nothing.

## Fix

The second stage keeps 0.5 um devices (pmos 2u/0.5u, nmos 1u/0.5u). The threshold gain is sensitive
to the decision time; check the threshold testbench at slow after any change to the second stage.
