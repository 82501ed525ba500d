* Supply and the host's reference current, as every bench feeds them

vvcc vcc 0 {vdd}

* 100 uA from the host's own 5 V supply through its own resistance, 2 pF on the pin
vhost host 0 5
rhost host iref 38.5k
chost iref 0 2p
