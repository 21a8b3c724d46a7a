# Link model

The model folder contains the C++ measurement library of the link and its command-line tools. The library (`bin/librobslip_model.a`) holds the eye measurement and the PRBS7 generator and checker. The bit-by-bit link model will be built on the same library. Only the C++17 standard library is used.

`make -C model` builds the library and the tools into `model/bin/`. `make -C model test` also builds and runs the tests, whose last line reads `N passed, M failed`. The runner exits non-zero when any test fails.

## Eye measurement

`eye_measure` measures the eye of one waveform written by the ngspice `wrdata` command. The waveform is the slicer's differential input (data pad minus vref), so the default threshold is 0 V.

```
bin/eye_measure --ui 5e-10 --from 40e-9 --to 160e-9 [--threshold 0] [--column 2] slicer.txt
```

| Option | Meaning |
|---|---|
| `--ui SECONDS` | Unit interval (required) |
| `--from T`, `--to T` | Start and end of the measured window in s (required) |
| `--threshold V` | Decision threshold, 0 V by default |
| `--column N` | Column that holds the value, counted from 1, 2 by default |

Column 1 must be the time in s. `wrdata` writes two columns for one vector and repeats the time column before every further vector, so the second of two vectors is column 4. The file must hold numbers only, so `wr_vecnames` must not be set. Blank lines are skipped.

The width is found first. Every threshold crossing in the window is located by linear interpolation between samples, and its time is folded modulo the UI, taking `--from` as phase 0. The eye width is the largest gap between neighbouring folded phases on the circle, and the eye centre is the middle of that gap. The height is then taken at the centre phase. The waveform is interpolated once per UI across the window, and the height is the smallest sample above the threshold minus the largest sample below it. A sample exactly on the threshold counts on both sides, so it closes the eye.

| Result | Unit | Meaning |
|---|---|---|
| `eye_height_mv` | mV | Vertical opening at the eye centre |
| `eye_width_ui` | UI | Largest gap between folded crossings |
| `eye_center_ui` | UI | Centre phase modulo the UI, from `--from` |
| `eye_crossings` | | Threshold crossings in the window |
| `eye_uis` | | Samples taken for the height |

Note that the width counts every crossing in the window, including those that ISI moves, and that the height is taken at one phase only. The tool exits with status 1 and a message on stderr, and prints no result, in these cases:

- the file is missing, empty or holds a single sample
- a line holds text, a NaN or an infinite value, or a different number of columns from the first line
- time does not strictly increase
- the window is shorter than 16 UI or extends past the data
- the window has no crossing, or the centre samples all lie on one side of the threshold

A usage error exits with status 2.

## PRBS7

The sequence is x^7 + x^6 + 1 with a period of 127 bits, in Fibonacci form. The state holds 7 bits b[6] to b[0]. Each step forms b[6] xor b[5], shifts it in at b[0] and outputs it. Every output bit is therefore the xor of the bits 6 and 7 before it, which matches the checker in the logic. From seed 0x7F the sequence starts `0000001000001100`. Every nonzero seed gives a rotation of the same sequence, with 64 ones in each period.

`prbs_gen` prints the sequence as one line of `0` and `1` characters.

```
bin/prbs_gen --seed 0x7F --count 254
```

| Option | Meaning |
|---|---|
| `--seed S` | Initial state, 1 to 127, decimal or with a `0x` prefix (required) |
| `--count N` | Number of bits, 1 or more (required) |

`prbs_compare` checks received bits against every rotation of the sequence and reports the rotation with the fewest mismatches. A rotation R compares received bit i with bit (R + i) mod 127 of the sequence from seed 0x7F. Where two rotations tie, the lower one is reported.

```
bin/prbs_compare --bits received.txt
```

The file holds `0` and `1` characters, and whitespace and line breaks are ignored.

| Result | Meaning |
|---|---|
| `prbs_bits` | Received bits compared |
| `prbs_errors` | Mismatches at the best rotation |
| `prbs_rotation` | Best rotation, 0 to 126 |

The tool fails with status 1 on a missing or empty file, on any other character, and on fewer than 127 bits, because a shorter record cannot fix the rotation.

## Tests

The tests in `tests/` build their inputs in the test. Piecewise-linear NRZ waveforms with known levels, edge times, offsets and jitter give the expected height, width and centre, and PRBS records with known rotations and flipped bits give the expected counts. The tools are run on files written to a temporary folder, so option parsing and the failure cases are covered as well.
