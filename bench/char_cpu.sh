#!/usr/bin/env bash
# ==============================================================================
# char_cpu.sh: ngspice CPU time per table point of two revisions
# ==============================================================================
#
# Usage: bench/char_cpu.sh BEFORE AFTER [JOBS]
# Both revisions simulate the committed grids of the current checkout, one after
# the other on this machine, and the ratio of their CPU-s per point is printed.

set -euo pipefail
cd "$(dirname "$0")/.."
before=${1:?usage: bench/char_cpu.sh BEFORE AFTER [JOBS]}
after=${2:?usage: bench/char_cpu.sh BEFORE AFTER [JOBS]}
jobs=${3:-$(nproc)}
corner=tt_1v80_25C
grids="$PWD/src/ilex_ager/grids/$corner.toml"
work=$(mktemp -d)
trap 'git worktree remove --force "$work/before" 2>/dev/null; git worktree remove --force "$work/after" 2>/dev/null; rm -rf "$work"' EXIT

# ------------------------------------------------------------------------------
# One revision: its own checkout and environment
# ------------------------------------------------------------------------------

measure() {
    local label=$1 revision=$2 tree="$work/$1"
    git worktree add --quiet --detach "$tree" "$revision"
    python3 -m venv "$tree/venv"
    "$tree/venv/bin/python" -m pip install --quiet "$tree"
    (cd "$tree" && venv/bin/ilex-ager char cells.toml --corner "$corner" -o out --grids "$grids" \
        --jobs "$jobs" 2>&1 >/dev/null | grep '^char: .*CPU-s per point' | sed "s/^/$label $(git rev-parse --short "$revision") /")
}

measure before "$before" | tee "$work/before.txt"
measure after "$after" | tee "$work/after.txt"

# ------------------------------------------------------------------------------
# Ratio
# ------------------------------------------------------------------------------

per_point() { sed -E 's/.*, ([0-9.]+) CPU-s per point.*/\1/' "$1"; }
awk -v b="$(per_point "$work/before.txt")" -v a="$(per_point "$work/after.txt")" \
    'BEGIN { printf "after / before: %.2f CPU-s per point ratio\n", a / b }'
