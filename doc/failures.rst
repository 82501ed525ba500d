Design failures
===============

Each entry is a failure met while designing the channel, with its cause and the fix now in the design.

LNA
---

CE bias from a fixed voltage
   A fixed vb_ce set the CE current to 4.2 mA at ss_hot and 8.9 mA at ff_cold, which broke S11 and flatness.
   The exponential Vbe law leaves no room for a fixed base voltage with 5 ohm of degeneration. The bias cell now
   builds vb_ce from a replica of the CE at the same current density.

Follower footer too narrow
   A 20 um footer had enough on-resistance at ss_hot to starve the follower tail. The footer is 60 um (ng=4).

Load resistors in rsil
   rsil moves by about 3100 ppm/K, so the loads and with them the peaking moved with temperature. Flatness reached
   1.72 dB at ss_hot and 1.19 dB at ff_cold. The loads are rppd (about 170 ppm/K), which keeps every corner under
   1 dB, at the cost of gain at the hot corners.

Coil model constant
   ngspice parameter expressions have no pi, so the coil's series resistance read as an unknown parameter. The coil
   model writes the constant out.
