# Logic bench tables

The folder tt holds the block-run tables of the tt corner on which the logic bench (benches/logic.sh) runs. They are written by generate.sh and committed with it. `make tables` runs it under signoff through tests/cases/tables.toml, which sets the corner's environment.

generate.sh runs the table writers of the comparator, the bridge and range check, the duty sensor and the bias and zload block runs. It then trains atrem_link on them with `--train-only` and takes the pulse responses of every tap code at the trim and dcc codes that were found. The committed pulse files keep every fifth sample (5 ps). The table formats are given in model/README.md.

The committed tables were made on 2026-12-21 by `make tables` (trim 13 and dcc 39 found, 582 s of wall time for the whole run), after the retime, predriver and strongarm changes of that day.
