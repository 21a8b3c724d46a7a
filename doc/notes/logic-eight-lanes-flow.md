# Eight-lane logic against the flow

## Failure

The eight-lane logic is the product, so the flow routes it (LANES = 8). Its first one-lane build had missed setup at slow by 0.093 ns on align's slip register (word clock) to swap_hw (clk_hw), and by 0.06 ns on half to half_hw. The first eight-lane route (`python3 flow/run.py` on commit 7ec2133, four cores, sky130hd) was stopped in clock tree synthesis after 28 minutes: the repair after the trees started from 331 failing endpoints at slow, the worst -3.18 ns on skp.

## Cause

The timing of the one-lane route shows clock skew, not logic depth, on the return from the word clock to clk_hw. The word clock starts at rx_word's divider register, which clk_hw clocks, and goes through the kept buffer into its own tree. In the one-lane build that tree was 1.27 ns deep over 854 sinks, and the word clock reached align 3.47 ns after the clk_hw edge against 0.57 ns for swap_hw. A path launched on the word clock and taken one clk_hw cycle later then had 4 ns less 2.9 ns of skew. The old note blamed a path from a clk_cfg input, which had 0.42 ns of slack.

Eight lanes deepen both trees. A clock tree built with the flow's own command on the placed database of each route (`clock_tree_synthesis -sink_clustering_enable -repair_clock_nets`, placement parasitics, ss 100 C 1.60 V) gave:

| Placed database | clk_hw at its leaves | Word clock at its leaves | word_clk port | Worst paths |
|---|---|---|---|---|
| 7ec2133 (core 30%) | 2.06 ns, 407 sinks, three buffers | 5.7 ns, 2,201 sinks, four buffers after the divider (1.25 ns) and the kept buffer (0.56 ns) | | align.slip to last_hits -2.57 ns (9.2 ns of plan logic), skp and dly against the port -3.2 ns, the 128 word outputs |
| 7b45000 (core 45%) | 1.71 ns, 406 sinks | 5.5 ns, 2,222 sinks | 3.6 ns | align.slip to the held plan -1.97 ns, hits to the skp copy -1.98 ns, word outputs -0.82 to -0.96 ns, rdata -0.57 ns |

So the word clock lags clk_hw by about 3.8 ns at slow, about half its period, and lags the word_clk port by about 2 ns. Any path between these clocks that is timed over one clk_hw cycle, or over one word clock less that skew, fails however short its logic is. Eight lanes also lengthen align's logic, whose plan ORs the needs of eight lanes, and that path failed inside the word clock on its own.

## Fix

- swap_hw's successor, the slip select of each lane, and half_hw load only on the clk_hw edge that raises word_clk, enabled from rx_word's divider, and the SDC gives the paths from the word clock a setup multicycle of two clk_hw cycles and a hold of one (R39, R47).
- dly and skp leave from copies on the word_clk port's net, which load the word clock's next values at the port's earlier edge, so code_latch sees them with the port's own timing (R41).
- align's plan and skp's next value start from registers: rotation_match registers each word's needed moves and its repeat with its hits, and align holds the plan a word clock, without adding a word clock to the alignment.
- The core is packed to 45% with a placement density of 0.6 to shorten the trees.
- The reset's release into the port's copies gets the same hold multicycle of one as into the word clock, since word_clk_port is held low in reset like word_clk.

The route of commit 65d966c (`/usr/bin/time -v python3 flow/run.py`, four cores, load 7 to 12 on the shared eight cores) then met every internal path, at both corners:

| Figure | Slow | Fast | Row |
|---|---|---|---|
| Worst setup slack | -0.567 ns (word[44] output against clk_hw) | 1.299 ns | at least 0 |
| Worst hold slack | 0.292 ns | 0.126 ns | at least 0 |
| clk_hw insertion to the word register | 1.569 ns | 0.631 ns | at most 1.0 ns at slow (flow_clock_insertion) |
| Spread of dly's seven bits at the ports | 241.0 ps | 104.9 ps | at most 300 ps at slow (flow_dly_spread) |
| dly's latest arrival, word_clk port's earliest fall | 5.194 ns, 6.655 ns | 1.899 ns, 4.975 ns | |
| Route violations, unconstrained endpoints | 0, 0 | | 0, 0 |
| Maximum-delay path ends, routed handshake data flops | 155, 155 | | equal |
| Cells, core area | 14,113, 299,778 um2 | | |

The run took 30 min 30 s of wall time and 5,313 CPU s: 5_2_route 17 min 58 s (3,694 CPU s, detailed route with 7,258, 3,029, 2,667, 316, 2 and 0 violations, then again after antenna repair), 5_1_grt 5 min 33 s (1,004 CPU s), and everything before it 5 min 20 s. The earlier tries:

| Commit | What changed | Stopped at | Worst at slow |
|---|---|---|---|
| 7ec2133 | eight lanes, mask, slip loads, port clock on the port | clock tree repair, after 28 min | -3.18 ns, skp (331 endpoints) |
| 7b45000 | dly and skp copies on the port's net, align's plan held, core 45% | clock tree repair, stopped for 4be2db1 | -4.04 ns, the skp copy (309 endpoints) |
| 4be2db1 | need and repeat registered in rotation_match | global route, stopped for 65d966c | after the tree repair: setup -1.02 ns on align's held slip change, hold -2.04 ns on the copies' reset removal |

## Open

Every failing endpoint of the final route is an output on clk_hw: the 128 word bits and the word_clk port, which the SDC holds to leave within 60% of a clk_hw cycle. clk_hw reaches its 407 sinks, eight lanes of word registers and their copies, through three levels of clkbuf_16 at 1.57 ns at slow, against 0.68 ns for one lane, and that insertion is also what flow_clock_insertion holds at 1.0 ns for the lane's latency replay. The word registers need a clock branch of their own that stays within about one buffer of the port, or the latency budget and the output constraint must be set for eight lanes. Neither was done here.

## Word bits and the CI route

The word register loads only on the beat edge and holds each word for two clk_hw cycles, so the
word bits now carry a setup multicycle of two and a hold of one from clk_hw. Timed again on the
database of 65d966c with that change, the worst setup slack at slow moved from -0.567 ns on
word[44] to -0.535 ns on the word_clk port, the only failing endpoint. The flow bench in the CI run
of commit 18812f7 routed the build again with it: setup slack -0.591 ns at slow on the word_clk
port alone and 1.275 ns at fast, hold 0.325 and 0.116 ns, clk_hw insertion 1.555 ns at slow, dly's
spread 276 ps, no route violation or unconstrained endpoint, 155 maximum-delay ends for 155
handshake flops, 13,946 cells. The word_clk port leaves from a dfrtp_1 copy of the divider
(0.98 ns from its clock at slow) and a kept clkbuf_4 (0.42 ns), after the 1.55 ns of insertion,
against 2.4 ns. A clock branch of the word registers' own is still the fix left, and the lane's
latency replay and the model take 1.6 ns of insertion meanwhile.
