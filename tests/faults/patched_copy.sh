#!/bin/sh
# Builds a copy of the library with one deliberate test bug applied: PATCH from this folder goes into a
# copy of src under COPY, and the patched command is left as COPY/inset-bridge. Run from the project's root.
# The copies share one cargo target under build/planted/target, so the dependencies are compiled once.
set -eu
patch_file=$1
copy=$2
root=$(pwd)
rm -rf "$copy"
mkdir -p "$copy"
cp -r src Cargo.toml Cargo.lock "$copy/"
(cd "$copy" && patch -s -p1 < "$root/$patch_file" &&
    CARGO_TARGET_DIR="$root/build/planted/target" cargo build --release --locked -q)
cp build/planted/target/release/inset-bridge "$copy/inset-bridge"
