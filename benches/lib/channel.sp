* Lerix channel in its bench: the levels above the leaf cells, then the bench itself

.include $ROOT/cells/lerix_core.spice
.include $ROOT/cells/lerix_pipeline.spice
.include $ROOT/cells/lerix_channel.spice
.include $ROOT/benches/lib/channel_bench.sp
