First DRC of the drawn memory
=============================

The first run of the kit's DRC decks on si_memory (``signoff run signoff/si_memory.toml --only
drc,lvs``) reported four rules.

- NBL.a at the tap of the M4 well. The deck generates nBuLay under every NWell wider than 3 um
  (the well shrunk by 1.5 um and grown by 0.5 um), and the ntap1 PCell draws its own nBuLay. With
  the tap in a corner of the well the two left a piece narrower than 1 um. Taps in wide wells now
  sit at least 1.24 um inside the well edge, within the generated layer.
- pSD.b between the four PCells of the Mm and M3 row, which leave 0.24 um between their pSD. One
  pSD shape now covers the row.
- M1.d on the diffusion shared by a8 and a7, which has no connection and kept only its 0.3 um
  strip. The strip is extended downwards.
- M3.c1 at the VREF end of the filter resistor, where the via stack went up to Via2 with no Metal3
  above it. The stack now ends on Metal2, which carries the port.
