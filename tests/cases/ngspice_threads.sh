#!/bin/sh
# Run by a deck's `shell sh <this file>` after its analysis: walks up from this shell to the ngspice process
# (the first parent whose /proc/<pid>/comm reads ngspice) and prints that process's `Threads:` line, so the
# deck reports its own thread count into ngspice's output. A script file, because ngspice expands $NAME in
# .control lines itself.
p=$$
while [ "$p" -gt 1 ]; do
  if [ "$(cat /proc/$p/comm)" = ngspice ]; then
    grep '^Threads:' /proc/$p/status
    exit 0
  fi
  p=$(awk '/^PPid:/ {print $2}' /proc/$p/status)
done
echo "Threads: no ngspice parent"
