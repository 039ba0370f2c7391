#!/usr/bin/env bash
set -euo pipefail

FIXTURE=tests/cases/views.sha256
FOLDERS=(build/gds build/lef build/spice build/lumped build/inductor)
STUDY=doc/inductor_study.md

if [[ ! -f Makefile || ! -d cells ]]; then
    echo "run tests/support/view_hashes.sh from the project root" >&2
    exit 1
fi

# VIEWS
# Old views are removed first, so a view that make no longer writes cannot
# stay in the fixture. With --built the views in build/ are taken as they are.
case "${1:-}" in
    "")
        rm -rf "${FOLDERS[@]}"
        make --always-make views study inductors
        ;;
    --built) ;;
    *)
        echo "usage: tests/support/view_hashes.sh [--built]" >&2
        exit 1
        ;;
esac

# HASHES
commit=$(git rev-parse --short HEAD)
git diff --quiet HEAD -- src Cargo.toml Cargo.lock cells tests/fixtures || commit="$commit with the changes of the working tree"
trap 'rm -f "$FIXTURE.new"' EXIT
{
    echo "# Written by tests/support/view_hashes.sh at commit $commit. Do not edit by hand."
    find "${FOLDERS[@]}" "$STUDY" -type f -print0 | LC_ALL=C sort -z | xargs -0 sha256sum
} > "$FIXTURE.new"
mv "$FIXTURE.new" "$FIXTURE"
echo "$FIXTURE: $(grep -vc '^#' "$FIXTURE") views at commit $commit"
