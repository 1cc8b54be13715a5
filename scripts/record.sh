#!/usr/bin/env bash
# Runs one signoff sim of a bench and keeps its command, output, table and values under a results folder, failures too.
set -u
folder=$1
bench=$2
shift 2
config=${CONFIG:-signoff/wrasse_lock.toml}
out=build/record/$(echo "$folder" | tr / -)
mkdir -p "$folder"
echo "signoff sim $config $bench $* --out $out" > "$folder/command.txt"
status=0
signoff sim "$config" "$bench" "$@" --out "$out" > "$folder/output.txt" 2>&1 || status=$?
echo "exit status $status" >> "$folder/command.txt"
for file in table.md values.csv; do
  cp "$out/spec/$file" "$folder/$file" 2>/dev/null || echo "no $file written" >> "$folder/command.txt"
done
for log in "$out"/spec/"$bench"/*/post.log; do
  [ -f "$log" ] && cp "$log" "$folder/post-$(basename "$(dirname "$log")").log"
done
cat "$folder/output.txt"
exit $status
