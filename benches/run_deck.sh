#!/bin/sh
# Runs deck.sp in the folder given, writing run.log and then status. With a slot count above zero
# it first takes one of the machine's large-deck slots, a lock file that it holds until ngspice ends.
folder=$1
slots=${2:-0}
cd "$folder" || exit 1
child=""
# GNU time leaves its child running when it is stopped, so ngspice is stopped by its own id as well
trap '[ -n "$child" ] && kill $(pgrep -P "$child") "$child" 2>/dev/null; echo 143 > status; exit 143' TERM INT

# large-deck slot
if [ "$slots" -gt 0 ]; then
    locks=/tmp/nile-strobe-large-slots
    mkdir -p "$locks"
    held=""
    while [ -z "$held" ]; do
        n=0
        while [ "$n" -lt "$slots" ]; do
            exec 9>"$locks/slot$n"
            if flock -n 9; then
                held=$n
                break
            fi
            n=$((n + 1))
        done
        [ -n "$held" ] || sleep 2
    done
    echo "$held" > slot
fi

# CPU seconds (user, system) and peak resident memory in kB
/usr/bin/time -o usage -f "%U %S %M" ngspice -b deck.sp > run.log 2>&1 < /dev/null &
child=$!
wait "$child"
echo $? > status
