loop_dc: whole modulator at +0.3 FS, trim code 0
.param input_fs=0.3
.param trim_code=0
.include $ROOT/benches/loop.inc
