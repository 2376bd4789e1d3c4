#!/usr/bin/env bash
# Step-limited start-up run
# Run one copied ota_start deck (run.sp in FOLDER) and its figures, from the project root
set -u
root=$(pwd)
folder=$1
(cd "$folder" && OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1) \
  && tclsh "$root/benches/ota_post.tcl" start "$folder" > "$folder/post.log" 2>&1
status=$?
echo "$folder done with $status"
exit $status
