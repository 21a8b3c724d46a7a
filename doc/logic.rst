Logic
=====

The logic in ``rtl/`` serves eight data lanes that share one forwarded clock. For each lane it
turns the 8 bits that the lane's tree delivers at 250 MHz into 16-bit words at 125 MHz, and it
trains the lanes together (deskew, then word alignment), checks PRBS7 on every lane once they
are up, makes the local transmit patterns and holds the register block. It is synthesisable
SystemVerilog with one module a file. ``rtl/files.f`` lists the files in compile order, package
first.

The top, robslip_logic, has one parameter, LANES, the number of data lanes, 8 by default and
at most 8. The eight-lane build is the product, and the flow routes it. A build with LANES = 1
is the single lane of the transistor benches, which the link model verilates with
``-GLANES=1``. Lane 0 keeps every meaning of the one-lane logic in either build. Everything on
the clock path stays single: one deskew code, one skp, one word clock and one set of driver
legs.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Module
     - Clock
     - Function
   * - robslip_logic
     -
     - Top. Reset synchronisers, the training phase, the clock-present heartbeat, the
       clock-lost flop and every crossing between clocks
   * - slip_select
     - clk_hw
     - Each lane's slip of 0 to 2 UI, a 3:1 AND-OR select from one-hot registered bits
   * - rx_word
     - clk_hw
     - Half-word phase, word registers and word_clk. Its swap input is tied to 0 in the top.
       With its default of one lane it is also the module that the lane's latency replay runs
       alone, swap included
   * - rotation_match
     - word_clk
     - Which of the 16 rotations of the training word a word equals, the boundary moves it
       needs at the lane's slip, and whether it repeats the last word's rotation, one for each
       lane
   * - deskew
     - word_clk
     - Sweep of the deskew code, the mask of common passes, each lane's checks and fails, run
       choice over the lanes in, two-sweep acceptance and the step to the centre
   * - dly_limiter
     - word_clk
     - Single path of every deskew code to dly. A second instance on the word_clk port's
       clock drives the dly port
   * - align
     - word_clk
     - Rotation match on every lane, shared skp and half corrections, each lane's slip,
       confirmation
   * - prbs_checker, word_counter
     - word_clk
     - Self-synchronising PRBS7 check and the saturating error count, one for each lane
   * - seq, clock_monitor
     - clk_cfg
     - Sequencer, time-outs, retries, retrain timer and clock-present detector
   * - regs
     - clk_cfg
     - Register port
   * - tx_pattern, prbs_generator
     - clk_tx
     - Transmit pattern
   * - sync_level, sync_pulse, sync_handshake, sync_reset
     -
     - Two-flop synchroniser, toggle pulse synchroniser, req/ack handshake for multi-bit values,
       reset synchroniser

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 6 6 14 62

   * - Port
     - Dir
     - Width
     - Domain
     - Meaning
   * - clk_hw
     - in
     - 1
     -
     - ck4 inverted, 250 MHz, from the far die's forwarded clock. May be absent or stop
   * - tree_q
     - in
     - 8 LANES
     - clk_hw
     - Tree outputs q0 to q7 of each lane, q0 the earliest bit. Lane k in bits 8k + 7 to 8k
   * - clk_cfg
     - in
     - 1
     -
     - Host configuration clock, 100 MHz, always running
   * - rst_n
     - in
     - 1
     - async
     - Active low. Asserts at once, releases through a synchroniser in each domain
   * - present
     - in
     - 1
     - async
     - clk_rx's squelch verdict, low while no forwarded clock arrives. Its fall sets the
       clock-lost flag
   * - cfg_write, cfg_addr, cfg_wdata
     - in
     - 1, 4, 16
     - clk_cfg
     - Register write strobe, address (read and write) and write data
   * - clk_tx
     - in
     - 1
     -
     - 125 MHz word clock of the local transmit serialiser
   * - rdata
     - out
     - 16
     - clk_cfg
     - Register at cfg_addr, one clk_cfg cycle after the address
   * - tx_word
     - out
     - 16 LANES
     - clk_tx
     - Words for the local serialisers, lane k in bits 16k + 15 to 16k, bit 16k sent first
   * - skp
     - out
     - 1
     - word_clk port
     - To skip_sel. Each toggle is one slip of 2 UI
   * - dly
     - out
     - 7
     - word_clk port
     - Deskew code, 127 from reset
   * - en
     - out
     - 8
     - clk_cfg
     - Local driver legs, 8'b0011_1111 from reset (six legs, 50 ohm)
   * - word
     - out
     - 16 LANES
     - clk_hw
     - Received words, lane k in bits 16k + 15 to 16k, bit 16k the earliest. Changes with
       the rising edge of word_clk
   * - word_clk
     - out
     - 1
     - clk_hw
     - 125 MHz word clock, from a copy of the divider register through a kept buffer, so the
       port is no load on the word clock net. It clocks code_latch
   * - up
     - out
     - 1
     - clk_cfg
     - Every lane in trained and aligned
   * - fail
     - out
     - 1
     - clk_cfg
     - A time-out, an absent forwarded clock or a clock loss was seen. Clears when the lanes
       next come up

skp and dly leave from registers clocked by the word_clk port's own net, so they change
shortly after each rising edge of the port, and with clk_hw as well. cfg_write, cfg_addr and cfg_wdata are registered at the port before any logic. A write
takes effect one clk_cfg cycle after it is presented, and rdata follows cfg_addr by one cycle,
as a multiplexer on the registered address. Register writes in the first two clk_cfg cycles
after rst_n rises are lost, while the clk_cfg reset synchroniser releases.

Registers
---------

Every register is 16 bits on clk_cfg. Bits not listed read 0. Addresses 0 to 10 are those of
the one-lane logic, with lane 0 wherever they hold a lane's value.

.. list-table::
   :header-rows: 1
   :widths: 6 12 6 76

   * - Addr
     - Name
     - Access
     - Fields
   * - 0
     - control
     - rw
     - [0] train: writing 1 starts a retraining from deskew, reads 0. [2:1] pattern: 0 training
       word, 1 PRBS7, 2 and 3 zeros. [3] retrain timer enable. [4] dly override enable.
       [5] clear error count, reads 0
   * - 1
     - status
     - ro
     - [0] up. [1] fail. [2] clock present. [3] retrain due. [4] deskew time-out seen.
       [5] align time-out seen. [8:6] sequencer state: 0 reset, 1 wait clock, 2 deskew,
       3 align, 4 up, 5 down. [9] clock lost
   * - 2
     - codes
     - ro
     - [6:0] dly. [8:7] slips, skp toggles since reset modulo 4. [9] swap, lane 0's slip is 1
       or 2. [10] half. [11] lane 0's slip is 2
   * - 3
     - errors
     - ro
     - Lane 0's PRBS7 checker errors while the lanes are up, saturating at 65535
   * - 4
     - retries
     - ro
     - Time-outs since reset, saturating
   * - 5
     - driver
     - rw
     - [7:0] en, reset 8'b0011_1111
   * - 6
     - dly_set
     - rw
     - [6:0] override code, reset 127
   * - 7
     - timer
     - rw
     - Retrain-due period in units of 1024 clk_cfg cycles, 0 off
   * - 8
     - run
     - ro
     - [6:0] low and [14:8] high code of the accepted run
   * - 9
     - deskew_time
     - ro
     - Word clocks from the start of deskew to the centre code reached, saturating
   * - 10
     - align_time
     - ro
     - Word clocks from the start of alignment to aligned, saturating at 255
   * - 11
     - lane_status
     - ro
     - Bits 2k + 1 and 2k for lane k: 0 in, 1 failed inside the common run, 2 narrow,
       3 never passed. A lane that is left out keeps the judgement that left it out
   * - 12
     - lane_slips
     - ro
     - Bits 2k + 1 and 2k for lane k: its slip, 0 to 2 UI
   * - 13
     - lane_select
     - rw, [15:8] ro
     - [2:0] lane read through address 14 and [15:8], [6:4] group of 16 codes read through
       address 15, reset 0. [15:8] the selected lane's fails inside the common run in the last
       sweep, saturating at 255. A lane that does not exist reads 0
   * - 14
     - lane_errors
     - ro
     - PRBS7 checker errors of the selected lane, as in errors
   * - 15
     - mask
     - ro
     - The last sweep's mask for codes 16 group to 16 group + 15, bit j for code 16 group + j,
       1 where every lane in passed. It is whole while no sweep runs

Status bits 4 and 5 stay set until a train write or reset, and bit 9 until deskew next
starts. The codes, run, time and lane registers, the mask and the error counts are copied from
the word clock through a handshake, so they lag by a few clk_cfg cycles and keep their last
value while the forwarded clock is stopped. The lane select reaches the word clock through a
second handshake and the selected value comes back through the first, so a read of address 13's
upper byte, 14 or 15 can show the old lane or group for more than 10 clk_cfg cycles after the
write (tb/train_test.sv waits 30). In a one-lane build, lane_status and lane_slips hold lane 0
in bits 1 and 0.

Clocks and resets
-----------------

There are three clock inputs and one internal clock. clk_hw samples tree_q. rx_word divides it
by two in a register (word_clk_root), and the word clock clk_word, taken after a clock buffer
(clock_buffer), clocks the deskew, alignment and PRBS logic. The flow maps the buffer to a kept
clock-buffer cell and declares the clock word_clk on its output. The word_clk port is driven by
a second register with the same input through a second kept buffer, on whose output the flow
declares the clock word_clk_port, and carries the same waveform. The two are synchronous:
word and word_clk change at the same clk_hw edge, and the word clock logic reads a copy of word
taken one clk_hw cycle after each load (word_slow), which holds for 4 ns on either side of the
next rising edge of word_clk. The training logic has 8 ns a stage, since some stages hold an 8-bit
compare or add that does not fit in a 250 MHz cycle of the slow Liberty corner. A change of half
stretches one word clock period to three clk_hw cycles. No period is ever shorter than two.

The word clock's tree spans the training logic of every lane, and at the slow Liberty corner it
reaches its registers several nanoseconds after clk_hw reaches its own. code_latch and skip_sel
take dly and skp against the word_clk port, which leaves from a copy of the divider register
through a kept buffer and so runs far earlier. dly and skp therefore leave from copies on the
port's net: a second dly_limiter with the same target, and a register that loads skp's next
value from align. Each copy loads, at the port's edge, the value that the word clock's register
loads at its own later edge, so the two agree between edges (an assertion in robslip_logic
checks it), and the code reaches the line with the port's own timing. deskew compares its
target with the word clock's copy.

The lanes' slips and half go back to slip_select and rx_word through clk_hw registers, which
load only on the clk_hw edge that raises word_clk. rx_word's word_edge, its divider bit, enables
them, so the edge is the right one in both half-word phases. A slip or half launched by the word
clock therefore has two clk_hw cycles to arrive, less the word clock's insertion, and the flow
constrains these paths with a setup multicycle of two and a hold of one. tb/train_test.sv
asserts that these registers change only at a rising edge of word_clk. A change reaches the
word registers at the next word_clk edge, so the first word with the new setting is the second
one loaded after the change, as before.

rst_n resets every register asynchronously, so every output is known as soon as it falls, with
or without clocks. Each of clk_hw, clk_cfg and clk_tx has a reset synchroniser for the release.
The word clock registers use the clk_hw reset, whose release comes at least two clk_hw cycles
before the first rising edge of word_clk, because word_clk is held low in reset.

The sequencer runs on clk_cfg, so a missing forwarded clock cannot stop it. Every crossing is
listed below. No multi-bit value crosses without a handshake.

.. list-table::
   :header-rows: 1
   :widths: 32 14 14 40

   * - Signal
     - From
     - To
     - Method
   * - Train request (train_toggle)
     - clk_cfg
     - word_clk
     - Toggle through a two-flop synchroniser. The toggle seen (epoch) returns through a
       two-flop synchroniser as the acknowledge
   * - Clear error count
     - clk_cfg
     - word_clk
     - Toggle pulse synchroniser
   * - dly override enable and code, lane select, 14 bits
     - clk_cfg
     - word_clk
     - Handshake (override_sync)
   * - Transmit pattern, 2 bits
     - clk_cfg
     - clk_tx
     - Handshake (pattern_sync)
   * - Status: epoch, phase, dly, slips, half, run, deskew_time, align_time, lane 0's errors,
       every lane's slip and status, the selected lane's errors and fails, one group of the
       mask, 107 + 4 LANES bits (139 for eight lanes)
     - word_clk
     - clk_cfg
     - Handshake (status_sync), resampled as fast as it runs
   * - Heartbeat, bit 3 of a clk_hw counter
     - clk_hw
     - clk_cfg
     - Two-flop synchroniser
   * - Clock lost (present falling)
     - async
     - clk_cfg
     - A flop set asynchronously by present low and cleared from clk_cfg, then a two-flop
       synchroniser
   * - word (as word_slow), slips, half
     - clk_hw, word_clk
     - word_clk, clk_hw
     - Synchronous, loaded as above
   * - dly target, skp's next value
     - word_clk
     - word_clk port
     - Synchronous. The port's edge comes first and takes the values of the last word clock

The handshake holds a sample until the destination has taken it, then takes the next one, so
a value changing on the source side is always carried whole. The lanes added no crossing: the
lane select rides on the override handshake and the lane values on the status handshake, so the
three handshakes that flow/robslip_logic.sdc names still carry every multi-bit value.

Received words
--------------

slip_select takes the 8 tree bits of each lane at each rising edge of clk_hw and holds q7 and q6
of the last tree word. A lane's slip is 0, 1 or 2 UI, kept as three one-hot registered bits. A
slip of 1 sends {q6..q0, last q7}, which delays the lane's stream by one bit, and a slip of 2
sends {q5..q0, last q7, last q6}. The three are ANDed with their bits and ORed, so the path from
tree_q to the word registers has one gate more than with no slip. A slip of 2 adds one UI
(0.5 ns) to the lane's latency over a slip of 1. rx_word's own swap does the same as a slip of 1
and is tied to 0 in the top. The word registers load {this tree word, the last tree word} at
every second clk_hw edge, and word_clk rises at the same edge. half chooses which pair
of tree words forms a word: a change of half holds the word beat for one clk_hw cycle, so the
pairs move 8 UI later and word_clk is stretched, never shortened. half and the beat are shared
by all lanes. word_valid marks the cycle after each load, from the second load after reset.
Inside the top it is unused. It serves replays of rx_word on recorded tree outputs, which use
the module's default of one lane, so its ports are those of the one-lane logic.

A received word W at rotation r of the training word T has W[i] = T[(i + r) mod 16], so word[0]
holds bit r of T. Each correction moves the word boundary later in the stream: one slip (a
toggle of skp) by 2 bits and a change of half by 8 bits, for every lane, and a lane's own slip
by one bit earlier for each UI. For one lane, or for lanes that all see the same rotation, the
slip is 0 or 1 and is the swap. From the reset state (swap 0, no slips, half 0), a word at
rotation r is corrected by

* swap = r mod 2,
* slips = ((16 - r + swap) mod 16) / 2 mod 4,
* half = 1 when (16 - r + swap) mod 16 is 8 or more,

which is (r - swap + 2 slips + 8 half) mod 16 = 0.

.. list-table::
   :header-rows: 1

   * - r
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
   * - swap
     - 0
     - 1
     - 0
     - 1
     - 0
     - 1
     - 0
     - 1
     - 0
     - 1
     - 0
     - 1
     - 0
     - 1
     - 0
     - 1
   * - slips
     - 0
     - 0
     - 3
     - 3
     - 2
     - 2
     - 1
     - 1
     - 0
     - 0
     - 3
     - 3
     - 2
     - 2
     - 1
     - 1
   * - half
     - 0
     - 0
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

After a later training the corrections are added to the settings already in place: the slips
add up, half and swap change only where needed.

Lanes a UI apart see neighbouring rotations, and the shared moves (skips and half) are even, so
each lane needs its own slip. A lane at rotation r with slip s needs a boundary move of
(-r - s) mod 16 with its slip at 0. The earliest lane is the one whose word starts at the
earliest bit of the stream (its tree holds the oldest bits, so its data arrives last), and it
needs the largest move. The shared move is the even one at or one bit after that need, and each
lane's slip is the shared move less its own need, so the earliest lane gets a slip of 0 or 1
and a lane one UI later in the stream 1 or 2. Any set of lanes whose needs lie within two bits
of one another aligns this way when the earliest need is even, and within one bit at either
parity, so one lane a UI late or a UI early aligns at every offset.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Lanes, against lane 0 at rotation r
     - Shared move
     - Lane 0's slip
     - Other lane's slip
   * - one lane a UI late (rotation r + 1), r even
     - (16 - r) mod 16
     - 0
     - 1
   * - one lane a UI late, r odd
     - (17 - r) mod 16
     - 1
     - 2
   * - one lane a UI early (rotation r - 1), r even
     - (18 - r) mod 16
     - 2
     - 1
   * - one lane a UI early, r odd
     - (17 - r) mod 16
     - 1
     - 0

Training word
-------------

The training word is 16'hF688, sent bit 0 first as 0001000101101111. It has eight ones, 16
distinct rotations and cyclic runs of 3, 1, 3, 1, 1, 2, 1 and 4 equal bits, so every run length
from one to four appears and none is longer. Among the 16-bit words that meet these rules (2,752
in an exhaustive search), it is one of the 256 whose distinct rotations all differ from one
another in at least 8 bits, which is the most that any of them reaches. A few wrong bits
therefore make a word match no rotation rather than the wrong one. tb/train_test.sv checks these
properties on the word in robslip_pkg.

Training sequence
-----------------

After reset the sequencer waits for the forwarded clock and then starts training by itself.
Each training runs deskew and then alignment on the word clock and reports its phase back
through the status handshake. The sequencer ignores status from before its latest train
request.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - State
     - Leaves when
   * - reset
     - the next clk_cfg cycle
   * - wait clock
     - the clock is present; training starts from deskew
   * - deskew
     - deskew has accepted a run and reached its centre (to align), or the deskew time-out of
       4,000 clk_cfg cycles (40 us) expires (fail, retry from deskew)
   * - align
     - four clean training words on every lane in (to up), or the align time-out of 200
       clk_cfg cycles (2 us) expires (fail, retry from deskew)
   * - up
     - a train write (to deskew), or a clock loss (to down, with fail)
   * - down
     - a train write (to deskew)

In every state but reset, an absent clock sets fail and returns to wait clock, and in deskew
and align a train write or a clock loss restarts deskew. A time-out sets fail and its status bit, counts in the
retries register and restarts deskew, which moves dly back to 127 (an increase). fail clears
when the lanes reach up.

The clock counts as absent after 64 clk_cfg cycles with no change of the heartbeat, which toggles
every 32 ns while clk_hw runs, and as present again after four changes. A shorter stop can
restart div2 and the tree a few UI off their old framing with no sign in the heartbeat, so
clk_rx's present marks it. present falls several nanoseconds after the last pad edge and can be
low for only a few nanoseconds before the clock returns, less than a clk_cfg cycle. Its fall
therefore sets a flop asynchronously, whose output passes a two-flop synchroniser into clk_cfg
as the clock-lost flag (status[9]). The sequencer clears the flop when deskew starts and ignores
the flag for the three cycles that its synchroniser takes to follow. A loss in deskew or align
restarts deskew, so a far die that resets in mid-training is trained again without a time-out,
and a loss in up drops up, sets fail and waits in down for the host to retrain the link. A loss
in wait clock or down only sets the flag. The retrain timer runs
only in up, with control[3] set and a nonzero period. It sets status[3] and nothing else,
because it cannot switch the far die's pattern. A train write clears the flag.

Deskew
~~~~~~

The sweep starts at code 127 and steps down one code at a time to 0. Each code holds for 9
words: the first settles and the next 8 are checked. A code passes on a lane when the lane's 8
words are all the same rotation of the training word, which is the received stream repeating
with period 16. It passes for the deskew when it passes on every lane that is in. Words are
counted as they enter the logic, and a new code reaches dly one word clock later, so the settle
word is the second word loaded after dly changes. The first word checked was sampled at least 12
ns after the change, which leaves room for the slicer and tree latency.

The passing codes form runs, one for each UI of delay. A run is a range of consecutive passing
codes that see the same rotation on every lane in, so it ends at a failing code, at code 0, or
where the rotation of any lane in changes. The last rule matters when the eye is nearly a UI
wide: a code whose samples fall on the crossings can still pass the training word, and without
it the runs either side would merge and the centre would land on the crossings. At the end of a
sweep:

* a complete run (touching neither code 0 nor code 127) is a candidate when its width is within
  2 codes of the widest complete run, and the candidate at the lowest codes wins;
* a run touching code 0 or 127 counts at the width seen and wins only when it is at least 3 codes
  wider than every complete run; of two such runs the one at code 0 wins unless the one at
  code 127 is more than 2 codes wider.

Each sweep also keeps one mask of 128 bits, one a code, where a bit is set when every lane in
passed that code. The passes shift into it code by code as the last sweep's shift out, so while
a code is judged the mask gives the last sweep's passes at that code and at the two codes on
either side. A code lies inside the last sweep's common run less 2 codes at each end when all
five passed. For every lane the sweep counts the codes inside that range where the lane failed
(lane_select[15:8] reads the count), keeps the width of the lane's widest run of its own, and
notes whether any code passed. A count taken inside the common run leaves out the gaps of one or
two codes between runs that the slow corner shows, which a hole count over the whole sweep would
take for bit errors. Because runs repeat every UI, per-lane run bounds would not serve either:
two good lanes two codes apart, one passing codes 1 to 36 and 43 to 78 and the other 0 to 34 and
41 to 76, keep runs a UI apart when the second lane's first run touches code 0, while the mask
gives the common run 1 to 34. At the end of the sweep each lane still in is judged, in this
order:

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - lane_status
     - Condition
   * - 3, never passed
     - no code passed on the lane
   * - 1, failed inside the common run
     - it failed at least one code inside the last sweep's common run less 2 codes at each end
   * - 2, narrow
     - its widest run is narrower than the widest lane's widest run less the skew budget of 3
       codes. The budget is the spread of eight lanes' skews that the timing budget takes from
       the common run, about 19 ps, in codes of the smallest mean step (945 ps over 127 codes at
       fast, 7.4 ps), rounded up
   * - 0, in
     - none of the above

A flagged lane is left out of the next sweeps' mask, of alignment and of up for the rest of the
training, and keeps the judgement that left it out, but only while at least one lane stays in.
When every lane still in is flagged, they all stay in, so a single lane, or lanes that all see
no training word, behave as the one-lane logic. A lane that is left out keeps its PRBS7 checker.
The first sweep of a training has no mask to count against, so only a lane that never passes
or is narrow leaves at its end.

A run is accepted when two sweeps running choose runs whose low and high codes both agree within
2 codes, both sweeps' masks came from the same lanes, and no lane is left out at the end of the
second. A lane that is left out has already cut the mask of the sweep that judged it, so that
sweep's run is never accepted. Otherwise the sweep repeats from code 127 until the deskew
time-out. A lane left out after the first sweep costs one more sweep, three in all, about 3,500
word clocks (28 us), and a lane left out after the second costs two, about 4,700 word clocks
(37 us), inside the 40 us time-out. After acceptance the code steps up one code a word clock to
the centre, (low + high) / 2, and deskew finishes two words after dly has reached it.

With control[4] set, a training skips the sweeps and settles at the dly_set code. Setting it
while a sweep runs does the same.

All deskew codes, overrides and resets included, pass dly_limiter: an increase is taken at once,
a decrease is one code a word clock. Outside synthesis, robslip_logic asserts that dly never
falls by more than one code in two clk_hw cycles and never falls in two cycles running.

Alignment
~~~~~~~~~

Alignment starts when deskew finishes, and align_time counts word clocks from then. align needs
the same rotation on two words running on every lane in, with the lanes close enough for one
shared move (see Received words). It then sets each lane's slip and half and makes the first skp
toggle in the same word clock, with the rest of the slips one at a time, 3 word clocks apart.
rotation_match registers each word's needed moves and its repeat together with its hits, and
align registers its plan from them one word clock later. The plan it acts on therefore comes
from the word before the matched one, which is the same plan because the rotation repeated, so
the registers add no word clock to the alignment. A change of slip waits at least three words
before the next match, longer than these two steps.
Because the words reach the alignment logic two word clocks after they are loaded, it drops the
next three words after a change of half or of any lane's slip, and five after the last toggle,
so the first word it checks was sampled at least 3.5 word clocks after that toggle. Four words
equal to the training word on every lane in then make the lanes up. A word on a lane in that is
not the training word sends alignment back to the rotation match. The slips of lanes that are
left out stay as they were.

.. list-table::
   :header-rows: 1

   * - Corrections
     - align_time (word clocks)
   * - none
     - 6
   * - swap or half only
     - 9
   * - one slip
     - 11
   * - two slips
     - 14
   * - three slips
     - 17

These are the counts that tb/train_test.sv printed for the 16 offsets of an ideal bit source,
with eight lanes and with LANES = 1 alike (run with ``make -C rtl train-test`` and
``make -C rtl train-test LANES=1``, RTL only). A change of a lane's slip counts as a change of
swap. The limit is 64.

Transmit pattern and PRBS
-------------------------

tx_pattern sends the training word on every lane from reset. The pattern field reaches clk_tx
through a handshake and selects the pattern of all lanes. PRBS7 is x^7 + x^6 + 1 in Fibonacci
form, as in the link model: each new bit is state[6] xor state[5], shifted in at state[0], and
is also the output bit. A word carries 16 consecutive bits, bit 0 first. Each lane has its own
generator, which starts from its seed the first time PRBS7 is selected after reset and holds its
state while another pattern is sent. Lane 0 starts from 7'h7F, so its first word is
0000001000001100 in sending order. Lane k starts where lane 0's sequence stands 16 k bits on,
so it sends lane 0's words k words ahead and neighbouring lanes never carry the same bits at
once. robslip_pkg computes the seeds (prbs_seed):

.. list-table::
   :header-rows: 1

   * - Lane
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Seed
     - 7'h7F
     - 7'h0C
     - 7'h72
     - 7'h6A
     - 7'h0E
     - 7'h5A
     - 7'h46
     - 7'h73

Each lane has its own checker and count. The checker tests each received bit against the bits 6
and 7 before it, so it needs no seed and no alignment. One wrong bit on the line counts three
times, once for itself and once in each of the two later bits that use it. It counts only in
up, and a change of pattern on the line counts
errors until it has passed, so the host clears the count after switching the far die to PRBS7.

Verification
------------

``rtl/Makefile`` holds the targets, run from the repository root as ``make -C rtl TARGET``.
The make variable LANES (8 unless given, as in ``make -C rtl lint LANES=1``) sets the top's
parameter for every target. Results go to ``build/rtl/lanes_LANES/``.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Target
     - What it runs
   * - rtl
     - ``verilator --lint-only -Wall`` (one waiver, on word_valid in the top), Yosys
       ``read_slang`` and generic ``synth``, and ``verilator --cc``
   * - reset-test
     - tb/reset_test.sv in Icarus (``iverilog -g2012``). It pulls rst_n low with no clock ever
       run and with every input unknown, again while the clocks run, and again after stopping
       every clock. Each of the 35 + 32 LANES output bits (291 for eight lanes, 67 for one) is
       checked after each, for X or Z and against its reset value: dly 127, en 8'b0011_1111, the
       training word on every lane of tx_word, and 0 on every other bit. It prints
       ``reset_unknown_bits``, ``reset_wrong_bits`` and ``reset_checked_bits`` and exits
       non-zero on any unknown or wrong bit. benches/logic.py runs it on the eight-lane top
   * - train-test
     - tb/train_test.sv in Verilator (``train-test-icarus`` runs it in Icarus), on the
       eight-lane top unless LANES is given. An ideal bit source stands in for each lane, with a
       pass window that repeats every UI of dly codes and random bits outside it. It trains from
       all 16 offsets and checks every lane's word, the dly centre, the corrections against the
       table above and align_time, and adds cases for runs at either end, 28 and 60 codes a UI,
       the training word starting mid-sweep, the PRBS7 generators of every lane and the
       checkers, the dly override, the registers and retrain timer, a far die that never sends
       the training word, the forwarded clock stopping and absent from reset, and present low for
       4 ns while up and during deskew. It counts any dly decrease faster than the limit, and
       any change of a slip select or half_hw away from a rising edge of word_clk. With more
       than one lane it adds one lane a UI late and one lane a UI early at each of the 16
       offsets (checking every lane's slip against the rule in Received words), one lane 4
       codes later inside the run, one lane dead, one lane 5 codes narrower at each edge, one
       lane at a bit error rate of 1e-3, two lanes two codes apart with runs at either end of
       the code range, and the mask and fail count read back. benches/logic.py runs it on the
       eight-lane top and prints ``train_cases`` and ``train_failures``

The closed-loop cases with the real lane belong to the link model. Results of the RTL targets:

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Command (from the repository root)
     - LANES = 8
     - LANES = 1
   * - ``make -C rtl lint``
     - no warnings
     - no warnings
   * - ``make -C rtl synth``, generic cells
     - 12,226
     - 3,998
   * - ``make -C rtl reset-test``
     - 0 unknown, 0 wrong of 291 bits
     - 0 unknown, 0 wrong of 67 bits
   * - ``make -C rtl train-test``
     - 71 cases, 0 failures
     - 32 cases, 0 failures
   * - ``make -C rtl train-test-icarus``
     - 71 cases, 0 failures
     - 32 cases, 0 failures

These are from the RTL of commit 65d966c, the routed one, with the testbench of commit 4d70060
(about 40 CPU minutes for the eight-lane Icarus run). Before that commit the eight-lane Icarus
run failed the lane at 1e-3 on its lane status and sweep count only, because the case expected
the Verilator run's judgement. The eight-lane logic with eight full pass maps
synthesised to 14,759 generic cells, and the one-lane logic before the lanes were added to
2,901. With LANES = 1, tb/train_test.sv printed the same 27 training case lines (codes, run,
deskew and align times, error counts, status) before and after the slip select, the loads on
the word_clk edge, the registered port and the mask.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 16 30

   * - Case (eight lanes)
     - dly
     - Sweeps
     - lane_status
     - Slips
   * - lane 3 a UI late, even offset
     - 21
     - 2
     - 0000
     - lane 3 at 1, the rest 0
   * - lane 3 a UI late, odd offset
     - 21
     - 2
     - 0000
     - lane 3 at 2, the rest 1
   * - lane 5 a UI early, even offset
     - 21
     - 2
     - 0000
     - lane 5 at 1, the rest 2
   * - lane 5 a UI early, odd offset
     - 21
     - 2
     - 0000
     - lane 5 at 0, the rest 1
   * - lane 7 4 codes later (common run 7 to 31)
     - 19
     - 2
     - 0000
     -
   * - lane 6 dead
     - 21
     - 3
     - 3000
     -
   * - lane 4 narrow (run 12 to 30 against 7 to 35)
     - 21
     - 3
     - 0200
     -
   * - lane 2 at a bit error rate of 1e-3
     - 21
     - 3 (4 in Icarus)
     - 0020 (0010 in Icarus)
     -
   * - lanes 0 and 5 two codes apart (common run 1 to 34)
     - 17
     - 2
     - 0000
     -
   * - lanes 0 and 5 two codes apart (common runs 8 to 41 and 92 to 125)
     - 24
     - 2
     - 0000
     -

The lane at a bit error rate of 1e-3 fails about one code in eight (128 bits a code). In the
Verilator run its flips cut its widest run in the first sweep short, so it left as narrow before
any mask was there to count its fails. In the Icarus run the random flips fell elsewhere, its
widest run survived the first sweep, and it left after the second for its fails inside the
first sweep's common run, so deskew took four sweeps (4,689 word clocks). The case accepts
either judgement with its own count of sweeps.
With lane 6 dead, the mask read back gives codes 7 to 35 and lane 6 75 fails, the codes inside
the three common runs less 2 codes at each end.

Verilator and event simulators differ at time zero. A register with an asynchronous reset resets
on the falling edge of its reset, and word_clk does not run during reset, so the word clock
registers reset only if rst_hw_n falls in the simulation. Verilator starts every signal at 0 and
sees no such edge unless it is given ``--x-initial-edge``, or unless rst_n starts high with
clk_hw running for two cycles and then falls. Without either, dly starts at 0 instead of 127 and
the dly assertion fires at the first clk_hw edge after reset.
