# Regulation bench voided by its own control block

## What went wrong

The first regulation runs ended with ngspice errors, so signoff took no figure from them.

## Causes and fixes

- A `save` list made inside a sourced control script is dropped when the bench later issues its own `save`, and with no later `save` ngspice keeps every vector instead. The stress nets are now `.save` lines in an included netlist file, which adds to the bench's own list.
- Parameters in braces are not expanded inside `.control`, so `{vref}` and `{iload}` left invalid expressions. Input power now uses the reference source's own voltage, and output power uses the current through a 0 V source in series with the sink.
- `$SIGNOFF_DIR` is not an ngspice variable. Each run already works in its own folder, so wrdata writes there by a bare file name.
