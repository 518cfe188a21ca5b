loop_trim: whole modulator at +0.3 FS with the trim code from trim_code
.param input_fs=0.3
.param trim_code=31
.include $ROOT/benches/loop.inc
