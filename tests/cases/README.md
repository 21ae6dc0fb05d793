# Logic bench tables

The folder tt holds the block-run tables of the tt corner on which the logic bench (benches/logic.sh) runs, and tt_hot the same corner moved to 110 C, which the bench's drift cases move the model to. Both are written by generate.sh and committed with it. `make tables` and `make tables-hot` run it under signoff through tests/cases/tables.toml, which sets the corner's environment.

generate.sh runs the table writers of the comparator, the bridge and range check, the duty sensor and the bias and zload block runs. It then trains atrem_link on them with `--train-only` and takes the pulse responses of every tap code at the trim and dcc codes that were found. The committed pulse files keep every fifth sample (5 ps). The table formats are given in model/README.md.

With `--temp T` generate.sh writes its own copy of the corner's header with the `.temp` line replaced by T, and the table writers run on that copy, so the corner's models, resistors, capacitors and supply stay as they are. The pulse responses and levels.txt are left out, because the drift cases need only the loops' tables.

The committed tables were made on 2026-12-22 by `make tables` (trim 13 and dcc 28 found, 481 s of wall time for the whole run), after the duty corrector that takes each edge from its own starved path, the sensor's resistor to vss and the divider's reset. They hold the duty sensor with its resistor from avgp to vss and a duty sweep with clkdiv's first divider alone on ck, which the present sensor and sweep deck no longer have, and they have not been made again since, so their dcc codes sit about two codes above the present circuit's.

The tables in tt_hot were made on 2026-12-22 by `signoff sim tests/cases/tables.toml tables_hot --corner tt`, the command of `make tables-hot`, on the same circuits as the tt tables (trim 15 and dcc 30 found at 110 C, 3 minutes of wall time).

## Lane phase case

phase.toml runs the lane bench at tap code 8 on channel_short.sp, the bench channel with every ladder section and the lossless delay cut to 0.7 of their length (0.56 ns in all against 0.8 ns). The prerun still runs at the reset codes (tap 0, trim 16, dcc 32), so the lane's check that clk200 first rises at the same time in both runs is made at other codes and on another channel than in CI (finding R28). `make phase CORNER=tt` runs it outside CI. The model's eye is not printed, because the pulse block run that feeds it holds the bench channel.

The runs below were made on 2026-12-22 with `signoff sim tests/cases/phase.toml phase --corner CORNER`, the command of `make phase`, on the duty corrector that takes each edge from its own starved path, after the CI run of 4692988 and beside the other runs outside CI. Each compared 192 bits and passed the phase check. The first clk200 rises are read at mid-supply from the prerun's and the lane's clk200 waveforms in each run folder.

| Corner | Bit errors | Eye height (mVppd) | Eye width (UI) | First clk200 rise, prerun and lane (ns) | Trim, dcc | CPU seconds |
|---|---|---|---|---|---|---|
| tt | 0 | 267.14 | 0.917 | 3.94931, 3.94944 | 13, 28 | 539 |
| ss | 0 | 251.18 | 0.921 | 4.15640, 4.15641 | 23, 33 | 653 |
| ff | 0 | 275.43 | 0.915 | 3.79782, 3.79817 | 4, 30 | 902 |
