# ============================================================================
# channel.inc - cells, simulator settings and benches of the channel
# ============================================================================
# Included by signoff/channel.toml and by scripts/crossed.toml.

# The ac bench loads the channel with the LA, so the LA's cells are listed too.
[library]
cells     = ["tia_pair", "postamp", "driver", "offset_loop", "bias",
             "la_input", "ch_stage", "la_offset_loop", "los_detector", "la_driver"]
schematic = "build/netlist/{cell}.spice"

# The drawn pair runs in every bench as its extracted netlist, with its
# parallel MOS fingers merged (make extracted).
[[cell]]
name      = "tia_pair"
layout    = "build/gds/tia_pair.gds"
extracted = "build/extracted/tia_pair_merged.spice"

[models]
no_liberty = "the channel is analog with no logic, so its rows judge ngspice benches and no Liberty exists"

[spice]
options = "reltol=1e-4 rshunt=1e10"

# ---------------------------------------------------------------- benches
[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"
post = "python3 -m easylight.noise $SIGNOFF_DIR/noise.txt --from 1e6 --to 7.77e9"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "eye"
deck = "benches/eye.sp"
post = "python3 -m easylight.eye $SIGNOFF_DIR/eye.txt --ui 100e-12 --start 2.0e-9 --stop 14.7e-9 --pattern prbs7 --bits 127"

[[bench]]
name = "tia_loop"
deck = "benches/tia_loop.sp"

[[bench]]
name = "offset_loop"
deck = "benches/offset_loop.sp"

[[bench]]
name = "bias_loop"
deck = "benches/bias_loop.sp"

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[bench]]
name = "vce"
deck = "benches/vce.sp"
post = "python3 -m easylight.vce $SIGNOFF_DIR/listing.txt $SIGNOFF_DIR/vce_off.raw $SIGNOFF_DIR/vce_run.raw $SIGNOFF_DIR/vce_burst.raw $SIGNOFF_DIR/vce_down.raw"

[[bench]]
name = "vce_noiref"
deck = "benches/vce_noiref.sp"
post = "python3 -m easylight.vce --name vce_noiref_v $SIGNOFF_DIR/listing.txt $SIGNOFF_DIR/vce_noiref.raw"

[[bench]]
name = "power"
deck = "benches/power.sp"

[[bench]]
name    = "overload"
deck    = "benches/overload.sp"
post    = "python3 -m easylight.overload $SIGNOFF_DIR/overload.txt"
minutes = 90

# The model benches run the blocks and the channel on transistors and fit the
# real-number model to them. The first judges the model's bandwidth alone, so
# that a fault on it reruns no record. The second fits again with noise and
# offset and runs the records in Icarus.
[[bench]]
name    = "model"
command = "python3 -m easylight.model_bench bandwidth"
cell    = ["tia_pair", "postamp", "driver", "offset_loop", "bias"]

[[bench]]
name       = "model_records"
command    = "python3 -m easylight.model_bench records"
cell       = ["tia_pair", "postamp", "driver", "offset_loop", "bias"]
as_printed = ["overload_eye_mv"]

[[bench]]
name = "levels"
deck = "benches/levels.sp"

[[bench]]
name = "supply"
deck = "benches/supply.sp"

# printed for the datasheet; no row judges it
[[bench]]
name = "bondwire"
deck = "benches/bondwire.sp"
