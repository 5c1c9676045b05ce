#!/bin/sh
# Runs deck.sp in the folder given, writing run.log, usage and then status. With a size in MB above zero it
# first takes that much of the machine's memory pool and gives it back when ngspice ends. The third
# argument is the deck's niceness.
folder=$1
size=${2:-0}
niceness=${3:-0}
cd "$folder" || exit 1
pool=/tmp/nile-strobe-pool
# Six whole-lane decks of 3.09 GB, two a corner, must run side by side or the lane benches overrun their
# time-out, so the pool holds 19 GB rather than the 18 that the run aims at.
pool_mb=${NILE_STROBE_POOL_MB:-19000}
child=""
release() { rm -f "$pool/held.$$"; }
trap '[ -n "$child" ] && kill -TERM -"$child" 2>/dev/null; release; echo 143 > status; exit 143' TERM INT

# memory pool
# Each holder is a file named by its runner's process, so a runner that died gives its share back.
if [ "$size" -gt 0 ]; then
    if [ "$size" -gt "$pool_mb" ]; then
        echo "deck needs $size MB, the pool holds $pool_mb MB" > run.log
        echo 1 > status
        exit 1
    fi
    mkdir -p "$pool"
    while :; do
        granted=$({
            flock 9
            used=0
            for holder in "$pool"/held.*; do
                [ -e "$holder" ] || continue
                if kill -0 "${holder##*.}" 2>/dev/null; then
                    used=$((used + $(cat "$holder")))
                else
                    rm -f "$holder"
                fi
            done
            if [ $((used + size)) -le "$pool_mb" ]; then
                echo "$size" > "$pool/held.$$"
                echo yes
            fi
        } 9>"$pool/lock")
        [ "$granted" = yes ] && break
        sleep 2
    done
fi

# ngspice runs in a session of its own, so that a stop reaches it through the time wrapper
setsid nice -n "$niceness" /usr/bin/time -f "cpu_s %U %S\npeak_kb %M\nwall_s %e" -o usage ngspice -b deck.sp > run.log 2>&1 < /dev/null &
child=$!
wait "$child"
code=$?
release
echo $code > status
