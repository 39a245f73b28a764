#!/bin/sh
# The logic command bench (signoff/amaquad.toml, bench logic): the sequencer's Icarus power-down
# reset test (scripts/logic_reset.sh: reset_unknowns, reset_wrong_bits) and its self-checking bench
# around the real-number model (scripts/logic_bench.sh: bench_checks, bench_failures). Stops with
# a non-zero exit at the first one that refuses its run. Run from the project root.
set -eu
sh scripts/logic_reset.sh
sh scripts/logic_bench.sh
