# Figures lost between transients

## What failed
The servo bench printed the offset-free gain but no gain shift, virtual-ground step or range margin.

## Cause
Every `tran` makes a new current plot, and a vector made by `let` in one plot cannot be read from the next. The figures of the first transient were gone when the second one finished.

## Fix
The bench keeps the search result and the first gain in shell variables (`set`), which outlive the plots, and prints the step and margin figures before the second transient.
