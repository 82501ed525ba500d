* Supply and the host's reference current, as every bench feeds them

vvcc vcc 0 {vdd}

.include $ROOT/benches/reference.sp
