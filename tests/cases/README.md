# Logic bench tables

The folder tt holds the block-run tables of the tt corner on which the logic bench (benches/logic.sh) runs, and tt_hot the same corner moved to 110 C, which the bench's drift cases move the model to. Both are written by generate.sh and committed with it. `make tables` and `make tables-hot` run it under signoff through tests/cases/tables.toml, which sets the corner's environment.

generate.sh runs the table writers of the comparator, the bridge and range check, the duty sensor and the bias and zload block runs. It then trains atrem_link on them with `--train-only` and takes the pulse responses of every tap code at the trim and dcc codes that were found. The committed pulse files keep every fifth sample (5 ps). The table formats are given in model/README.md.

With `--temp T` generate.sh writes its own copy of the corner's header with the `.temp` line replaced by T, and the table writers run on that copy, so the corner's models, resistors, capacitors and supply stay as they are. The pulse responses and levels.txt are left out, because the drift cases need only the loops' tables.

The committed tables were made on 2026-12-21 by `make tables` (trim 13 and dcc 39 found, 582 s of wall time for the whole run), after the retime, predriver and strongarm changes of that day.

The tables in tt_hot were made on 2026-12-21 by `signoff sim tests/cases/tables.toml tables_hot --corner tt`, the command of `make tables-hot`, on the same circuits as the tt tables (trim 15 and dcc 41 found at 110 C, 4 minutes 25 seconds of wall time).
