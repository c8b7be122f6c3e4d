#!/usr/bin/env bash
# usage: tests/faults/run_patched.sh PATCH BENCH [CORNER]
# plants a deliberate test bug in a copy of the project and runs one bench on it
set -euo pipefail
patch_file=$(realpath "$1")
bench=$2
corner=${3:-tt}
root=$(cd "$(dirname "$0")/../.." && pwd)
copy=$(mktemp -d)
trap 'rm -rf "$copy"' EXIT

git -C "$root" ls-files -z | (cd "$root" && xargs -0 cp --parents -t "$copy")
cd "$copy"
patch -p1 --quiet < "$patch_file"
make netlists >/dev/null
signoff sim signoff/riegroundsram.toml "$bench" --corner "$corner" --samples 0
