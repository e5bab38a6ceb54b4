#!/usr/bin/env bash
# Prints the progress lines of a command bench's decks, prefixed by $3, while process $1 lives.
pid=$1
folder=$2
prefix=$3
shown=0

show_new() {
  local log lines
  log=$(find "$folder" -name progress.log 2>/dev/null | head -n 1)
  [ -n "$log" ] || return 0
  lines=$(wc -l < "$log")
  if [ "$lines" -gt "$shown" ]; then
    sed -n "$((shown + 1)),${lines}p" "$log" | sed "s/^/$prefix: /"
    shown=$lines
  fi
}

while kill -0 "$pid" 2>/dev/null; do
  sleep 5
  show_new
done
show_new
