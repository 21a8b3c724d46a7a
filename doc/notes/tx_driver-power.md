# tx_driver power against its energy budget

The first energy budget gave the data and clock drivers together 3.5 mW at typical, pre-drivers and vddq included. One driver takes 3.52 mW with 1010 data at 2 Gb/s in `benches/blocks/tx_driver_check.sp` at typical (schematic), of which 1.12 mW is from vddq and 2.40 mW from vdd. With the clock driver at that figure and the data driver on PRBS (the vdd share halved), the pair takes about 5.8 mW, or 2.9 pJ/bit against 1.75 pJ/bit.

## Cause

The vddq share is set by the swing into 50 ohm and cannot be reduced. Most of the vdd share charges the gates of the leg NMOS, 25 um and 16.75 um in each of six enabled legs. These NMOS are sized so that they hold about a sixth of each leg's resistance, because their resistance rises by about 50% at slow and falls by about 45% at fast while res_high_po moves by only 16%. With that share, `benches/blocks/vref_check.sp` gives a vref error of 0.5 mV at typical, 2.9 mV at slow and -3.0 mV at fast. Halving the NMOS would roughly double the slow and fast errors and break the 5 mV limit.

## Consequence

The tracking requirement was kept and the budget line was not. The lane's energy limit of 14 pJ/bit is still far away if the other blocks keep to their budgets (about 7.2 pJ/bit in all), so the excess is recorded here rather than traded against vref.
