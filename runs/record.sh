#!/usr/bin/env bash
# One recorded run outside CI: two mismatch samples of a bench at a corner, side by side, with
# signoff's summary and each sample's printout written to the record, failed runs too.
# usage: runs/record.sh CONFIG BENCH CORNER FOLDER RECORD
set -u
if [ $# -ne 5 ]; then
  echo "usage: runs/record.sh CONFIG BENCH CORNER FOLDER RECORD" >&2
  exit 2
fi
config=$1 bench=$2 corner=$3 folder=$4 record=$5
mkdir -p "$folder"
signoff sim "$config" "$bench" --corner "$corner" --samples 2 -j 2 --out "$folder/$corner" > "$folder/$corner.log" 2>&1
status=$?
{
  cat "$folder/$corner.log"
  for run in "$folder/$corner/spec/$bench"/*/; do
    echo
    basename "$run"
    cat "$run/command.log"
  done
} > "$record"
tail -n 12 "$record"
exit $status
