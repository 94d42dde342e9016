#!/usr/bin/env bash
# make release: refuses while UNMET.md holds a row (naming them) or the tree has uncommitted
# changes; otherwise writes the release notes from the committed reports to
# build/release/NOTES-v<version>.md and tags v<version> (annotated, the notes as message).
set -euo pipefail
olrow=${1:?usage: release.sh OLROW}
cd "$(dirname "$0")/.."
"$olrow" unmet | tee build/unmet.txt
if ! grep -q '^UNMET: none' build/unmet.txt; then
    echo "release refused: UNMET.md holds the figures above" >&2
    exit 1
fi
if [ -n "$(git status --porcelain)" ]; then
    echo "release refused: uncommitted changes (git status)" >&2
    exit 1
fi
version=$(sed -n 's/^version = "\(.*\)"/\1/p' Cargo.toml | head -1)
if git rev-parse -q --verify "refs/tags/v$version" >/dev/null; then
    echo "release refused: tag v$version exists; raise the workspace version in Cargo.toml" >&2
    exit 1
fi
mkdir -p build/release
notes=build/release/NOTES-v$version.md
{
    echo "# olrowaudit v$version ($(git rev-parse --short HEAD), $(date -u +%F))"
    echo
    for r in reports/cells.md reports/bench.md reports/block.md reports/pfal_vs_static.md; do
        [ -f "$r" ] || continue
        echo "## $r"
        echo
        sed -n '1,/^$/!p' "$r" | head -60
        echo
    done
} > "$notes.tmp"
mv "$notes.tmp" "$notes"
git tag -a "v$version" -F "$notes"
echo "tagged v$version; notes in $notes"
