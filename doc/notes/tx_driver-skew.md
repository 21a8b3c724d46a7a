# tx_driver rise and fall skew

The first pre-driver made the pad rise later than it fell. In `benches/blocks/tx_driver_check.sp` (schematic) the difference `delay_rise_ps - delay_fall_ps` was 12 ps at typical, 27 ps at slow and -3 ps at fast. That pre-driver had 1 um pmos in the nand gates, final inverters of 4/2 um and 3/1.5 um, and a 0.5/1 um pass gate in the complement path. The forwarded clock uses the same cell, so the skew appears as duty-cycle error at the receiver.

## Cause

With the line matched, the pad falls as soon as the pull-up NMOS turns off, because the charged line drives the pad toward zero through its own impedance. The pad rises only once the pull-up is well on. Both edges are therefore set by gate_up, the rise through the nand nmos stack and the inverter pmos, and the fall through the nand pmos and the inverter nmos. The weak nand pmos slowed the fall path at fast, and the gate voltage between turn-off and full turn-on of the pull-up costs more time at slow, where the gate edges are slower. The pass gate did not keep data_b in step with data once it drove a larger inverter.

## Fix

The data pmos of each nand is 3 um and its enable pmos is minimum size, since the enable pmos only holds a disabled leg off. The gate_up inverter has a strong pmos and the gate_dn inverter a weak one, so each leg breaks before it makes and no crowbar current flows from vddq. A weak cross-coupled pair on data and data_b pulls their crossings together. The same bench then gives 0.4 ps at typical, 7.7 ps at slow and -4.7 ps at fast. The remaining spread follows the pmos to nmos strength ratio over temperature and is not trimmed.
