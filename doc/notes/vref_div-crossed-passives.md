# vref error where process and passives cross

## Failure

vref_div must sit within 5 mV of the received mid-swing at every corner with both dies' rails equal. `benches/blocks/vref_check.sp` meets this at the locked corners (2.9 mV at slow, -3.0 mV at fast) and at ss cold and ff hot, but not where the transistors and the passives move apart (`python3 benches/crossed.py`, schematic).

| Corner | vref_error_mv | driver against termination (%) |
|---|---|---|
| ss, 1.71 V, 105 C, res/cap low | +6.59 | +10.4 |
| ff, 1.89 V, -40 C, res/cap high | -5.07 | -8.5 |
| slow (locked, ss with res/cap high) | +2.86 | +3.9 |
| fast (locked, ff with res/cap low) | -2.99 | -5.9 |

The second column is `100 (rout_ohm / rterm_ohm - 1)` from `benches/blocks/tx_driver_check.sp` at the same corner.

## Cause

The termination is res_high_po alone, while each driver leg has an NMOS in series with its res_high_po, and the NMOS holds about a sixth of the leg's resistance. At the locked corners the NMOS and the poly move the same way and partly cancel. At ss with low passives the NMOS is slow while the poly is low, so the driver is 10.4% above the termination, the high level drops, and vref, a fixed fraction of vddq, sits above mid-swing. The ff case with high passives is the mirror image.

## Fix

Not made here. A smaller NMOS share in each leg tracks better at the cost of pre-driver power (doc/notes/tx_driver-power.md), and a driver code trim would need a measurement of the swing. Otherwise the margin budget must carry 6.6 mV in place of 5 mV for the vref term.
