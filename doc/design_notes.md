# Design notes

Failures met while the first circuit was brought up, with their cause and fix.

## Benches

- The first function run stopped with "timestep too small" at the en edge. The
  cause was a stand-in level shifter made of ideal switching sources, used before
  the transistor shifters existed. It was never committed. Smooth stand-ins let
  the ladder be checked, and the transistor shifters replaced them.
- The cmfb_loop bench could not find the ota and cmfb subcircuits, because
  signoff only adds the cells that a deck instantiates by name and this bench
  instantiates ota and cmfb without gmcell. The bench includes both files itself.
  When the gmcell is drawn, this bench will still use the schematic ota and cmfb,
  because an extracted cell cannot be split at its CMFB sense.
- Figures printed under names that contain a dot (the hierarchical cell name) were
  not read by signoff. The bias bench prints every tail under one name and the
  worst is picked by the measurement script.
- Vectors made with `let` in one transient plot are not visible after `reset` and
  the next `tran`. The startup bench names each by its plot (tran1, tran2).
