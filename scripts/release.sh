#!/bin/sh
# Pack the main job's views and datasheet (make all, after the unmet list was
# found empty) into BUILD/release/<name>-<version>.tar.gz.
#   scripts/release.sh BIN BUILD
set -eu
bin=$1 build=$2
version=$("$bin" --version | awk '{print $2}')
name=attile-sram-$version
stage=$build/release/$name
rm -rf "$stage"
mkdir -p "$stage"
for f in "$build"/macro/*.spice "$build"/macro/*.v "$build"/macro/*.gds "$build"/macro/*.lef "$build"/macro/*.lib; do
    [ -e "$f" ] || { echo "release: $f missing (make all writes it)" >&2; exit 1; }
    cp "$f" "$stage/"
done
cp -r "$build/datasheet" "$stage/datasheet"
cp spec/unmet.toml "$stage/"
tar -C "$build/release" -czf "$build/release/$name.tar.gz" "$name"
echo "release: $build/release/$name.tar.gz"
