* The host's reference current into iref

* 100 uA from the host's own 5 V supply through its own resistance, 2 pF on the pin
vhost host 0 5
rhost host iref 38.5k
chost iref 0 2p
