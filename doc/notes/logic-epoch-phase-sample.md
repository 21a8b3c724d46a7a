# Sequencer takes up from the last training

## Failure

After the clk_cfg register port was registered at its inputs (one more cycle of write latency), `make -C rtl train-test` failed one case of 67: "override: set with the train bit". A train write with the override enabled brought up back within 60 ns, at dly 118 and with the deskew time of the training before, while dly was still stepping down to the override code (RTL only, Verilator, eight lanes).

## Cause

The sequencer trusts the hardware's phase only when the epoch that comes back with it matches its own train toggle. On the word clock, epoch took the new toggle one word clock before phase left up: epoch loaded at once, deskew_start followed a word clock later, and phase changed with it. The status handshake samples both in one word clock, so a sample could carry the new epoch with the old phase, up, and the sequencer took up from the last training. Whether a sample fell in that word clock depended on the handshake's phase against the write, which the extra cycle moved.

## Fix

phase leaves up in the same word clock as epoch changes (rtl/robslip_logic.sv), so no sample carries the new epoch with an old phase. `make -C rtl train-test` then gave 67 cases and 0 failures with eight lanes, and the one-lane build printed the same case lines as before the change.
