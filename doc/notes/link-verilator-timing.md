# Port copies of dly and skp a word clock ahead in the link model

On the logic of commit 7b45000, which sends dly and skp from copy registers on the word_clk port's clock, every one of the 98 link cases failed at typical (`robslip_link --params tests/cases/params_typical.txt --cases`, model with the logic, the model's Verilator builds without `--timing`). The logic's own assertion that the port copies equal the word clock's registers fired at every word clock, with the copy one code ahead during each sweep (`port copies dly 126, skp 0 against 127, 0`), and no die came up. The training testbench, built with `--binary --timing`, passed its 71 cases on the same logic.

## Cause

word_clk (the port) and clk_word (the word clock) come from two registers in rx_word that toggle at the same clk_hw edge, and the copies take the deskew target and align's next skp from registers on clk_word. In a zero-delay simulation the copies must sample those values before the word clock's registers update them in the same time step. Verilator without `--timing` ran the blocks on the port's clock after the word clock's registers had taken their new values, so the copies loaded the next code a word clock early. With `--timing` both clocks' blocks run from the same values, as an event simulator runs them.

## Fix

The model verilates both builds of the top with `--timing`, which needs C++20 for the generated code and for the two wrappers that include it (`model/Makefile`, `logic_one.cpp`, `logic_eight.cpp`). The rest of the model stays C++17, and `rx_word` alone, which has one clock, is built as before. With that build every case passed at typical, slow and fast on the same logic, with the same codes, alignment times and latencies as the logic of commit 3cec701 gave without `--timing`.

| Verilator build of the top | Cases at typical | Failures |
|---|---|---|
| without `--timing` | 98 | 98 |
| with `--timing` | 98 | 0 |
