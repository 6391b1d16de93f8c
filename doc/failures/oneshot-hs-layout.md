# High-side one-shot layout

The first layout of `oneshot_hs` failed LVS (`signoff extract signoff/oneshot_hs.toml oneshot_hs`): the charge end of the timing resistor was open. The rppd PCell with several serial segments takes `SegmentSpacing` as the pitch of the segments, not as the space between them, so the via to the last segment was placed 3.5 um beside its contact head. The script now steps the heads by `SegmentSpacing`, which is 1.5 um. At a pitch of 1 um the salicide blocks of neighbouring segments would also have stood 0.1 um apart, below the 0.42 um that the kit's deck asks.

Its first DRC run (`signoff run signoff/oneshot_hs.toml --only drc,lvs`) showed two more faults:

| Rule | Cause | Fix |
|---|---|---|
| NBL.b | An ntap1 in the VDD rail at each 2.5 um column left the taps' buried layer 1.02 um apart, below 1.5 um. | Two ntap1 cells, 7.5 um apart. |
| NBL.a | The deck adds a buried layer under every wide NWell, 1 um inside its edge. An ntap1 at the corner of the well joined that layer in a sliver under 1 um. | Both taps lie over the inner part of the well. |
| M2.d, M3.d, M4.d | The kit's via stack from Metal1 to Metal5 or TopMetal1 draws 0.058 um2 pads on the inner metals, below 0.144 um2. | The script draws a 0.6 by 0.3 um pad on Metal2 to Metal4 at each such stack. |

Note that the layout lengthens the pulse. In the `oneshot_hs_cell` bench at typical, the HSP width is 20.25 ns on the schematic with its resistor in one piece and no wire estimates, and 21.08 ns on the extracted netlist. The ramp node carries 6.2 fF of wiring instead of the 3 fF estimate, most of it the fringe of the top plate to the bottom plate's margin, which the kit leaves to the extraction. The eight resistor segments add seven pairs of contact heads, about 1 % of the resistance. The schematic now draws the resistor as the same eight segments. The slow corner reads 22.94 ns against the 24 ns limit.
