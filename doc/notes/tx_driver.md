# Transmit driver

## Launch at ss_hot

With output-pair devices of 160 um, the tx bench gave 408 mVppd at tt but only 342 mVppd at ss_hot, 2 mV above the launch row's lower limit. At 1.08 V and 100 C the pair needed about 0.82 V of gate-source voltage for the whole tail, so the tail node fell to 164 mV and the tail left saturation. The pair was also not fully steered by the predriver's 0.32 V swing, which cost launch at every corner.

The output pair was widened to 200 um (40 fingers). The tail node at ss_hot rose to 183 mV and the launch to 370 mVppd, with 429 at tt and 443 at ff_cold, which leaves at least 17 mV to either limit. The on device keeps at least 517 mV of drain-source voltage.

The figures are from `signoff sim signoff/sawdex.toml tx --corner CORNER` on the schematic.
