#!/bin/sh
# ---------------------------------------------------------------------------
# rebuild_writer.sh  rebuild gadrive in a fault's copy and rewrite the IBIS file
# ---------------------------------------------------------------------------
# The copied build folder's cache names the original source tree, so the
# patched sources are configured in a folder of their own.
set -e
cmake -S . -B build/fault -DCMAKE_BUILD_TYPE=Release > build/fault.configure.log
cmake --build build/fault --target gadrive -j 2 > build/fault.build.log
build/fault/gadrive write
