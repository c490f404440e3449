# Bias generator port list cut short

## What failed
After vcmref was added to the bias generator, ngspice reported "Too many parameters for subcircuit type biasgen".

## Cause
xschem wraps a port list longer than about 130 characters onto a continuation line. Because the exported top subckt lines are commented out by xschem, the continuation came out as `*+ vdd vss`, which the export script left commented, so the exported biasgen lost its last two ports.

## Fix
`scripts/export_cells.tcl` must turn such `*+` lines that follow a restored `.subckt` line back into `+` lines. Until it does, the pfdcp bench joins them when it reads the netlist.
