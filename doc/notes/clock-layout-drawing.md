# Drawing the clock block

## Failures

The first drawing of div2 failed DRC in both decks. Every diffusion contact had its own mcon, so mcons 0.17 um apart broke the 0.19 um mcon spacing, and the met1 pads over them left notches narrower than the met1 spacing. At the mirror line the last nmos of the left half and the first nmos of the mirrored half were 0.05 um apart against the 0.27 um diffusion spacing.

The first drawing of skip_sel failed LVS with pass_a joined to enb and sk to skn. Packing placed a net beside its twin in one row without checking the twins against each other, and sk and skn, ena and enb, and pass_a and pass_b overlap along the cell.

## Fix

mcons sit on every other diffusion contact, starting from the channel side, and the met1 strip over the contacts joins them. The mirrored half is placed two columns to the right of the mirror line. Packing checks every pair in a row, twins included, and pass_a and pass_b have rows of their own beside each other. The script now stops when two tracks of one row overlap, when a matched pair differs in length, or when a pair does not see the same neighbours once its two nets are swapped.

Runs: `signoff run signoff/clock.toml --only drc,lvs,pex` after each drawing.
