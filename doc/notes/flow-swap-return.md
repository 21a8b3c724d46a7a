# Flow: swap and half back into clk_hw

## Failure

align's swap and half registers run on word_clk and are taken back to clk_hw by swap_hw and half_hw, one clk_hw cycle (4 ns) after the word_clk edge that launches them. word_clk reaches its registers about 2.6 ns after clk_hw reaches its own at slow: the divider register's clock-to-output (about 1.0 ns), the kept clock buffer (0.44 ns) and word_clk's own tree of three levels (1.1 ns) lie on top of clk_hw's insertion. That leaves about 1.4 ns for the clock-to-output of swap, the wire and the setup of swap_hw, and the stock flow's repair cannot move it, since the shortfall is in the clock paths.

The worst setup slack at slow of three runs of `flow/run.py` was on this path in two of them:

| Run | Worst setup slack at slow | On swap to swap_hw |
|---|---|---|
| final configuration (`make flow`) | +0.035 ns (PRBS error count) | above it |
| one site of padding beside each cell | -0.032 ns | -0.032 ns |
| padding, and a clkbuf_16 as the kept buffer | -0.128 ns | -0.128 ns |

## Open

The final configuration meets the path, but by little, and the margin follows placement. A clock tree that balances word_clk's leaves against clk_hw's, or a return of swap and half that allows more than one clk_hw cycle, would remove it. Cell padding halved the flow's run time (5 min 53 s against 11 min 51 s) and is not used until then.
