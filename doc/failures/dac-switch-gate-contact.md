# DAC switch gate contact

The kit's Magic generator draws the 0.15u/0.5u steering switch with its gate contact on top (topc 1) only 0.14 um from the source and drain Metal1, corner to corner, and with Metal1 terminals of 0.063 um² and a Metal2 gate pad of 0.081 um². The first `signoff run signoff/hubal_core.toml --only drc,lvs` on the drawn hubal_dac failed M1.b with 40 violations, four at each of the ten switches. KLayout passes the generator's 1u/10u unit as drawn, so only the small device is affected.

The layout now asks the generator for no gate contact (topc 0 botc 0) and draws its own below the device: the poly runs 0.32 um further down to a contact and a 0.43 x 0.48 um Metal1 pad 0.2 um from the terminals, and the gate leaves on Metal2 straight to its pin. Each terminal's Metal1 is grown to 0.3 x 0.31 um upward, away from that pad, which clears M1.d.
