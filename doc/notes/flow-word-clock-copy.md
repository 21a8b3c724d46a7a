# Flow: word_clk port register merged into the divider

## Failure

rx_word drives the word_clk port from a register of its own, a copy of the divider register that clocks the training logic, so that the port is no load of the word clock net. Both registers take beat on clk_hw with the same reset. In a first synthesis through the OpenROAD flow (Yosys with the slang frontend) the two were merged into one register, because Yosys merges cells with equal inputs. A `(* keep *)` on the copy's signal or on its `always_ff` block did not stop it, and a keep attribute on one of the two cells alone was not enough either.

## Fix

`flow/keep_registers.tcl`, run by the flow after the sources are read (SYNTH_CANONICALIZE_TCL), sets the keep attribute on both cells and fails unless it finds exactly two. The routed netlist then holds both registers, `rx_word.word_clk` for the port and `rx_word.word_clk_root` for the clock, and word_clk is declared on the kept clock buffer behind the second (`flow/clock_buffer.v`).
