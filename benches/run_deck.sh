#!/bin/sh
# Runs deck.sp in the folder given, writing run.log, usage and then status. With a size in MB above zero it
# first takes that much of the machine's memory pool and gives it back when ngspice ends. The third
# argument is the deck's niceness.
folder=$1
size=${2:-0}
niceness=${3:-0}
cd "$folder" || exit 1
pool=${NILE_STROBE_POOL_DIR:-/tmp/nile-strobe-pool}
# Six whole-lane decks of 3.09 GB, two a corner, must run side by side or the lane benches overrun their
# time-out, so the pool holds 19 GB rather than the 18 that the run aims at.
pool_mb=${NILE_STROBE_POOL_MB:-19000}
child=""
release() { rm -f "$pool/held.$$" "$pool/wait.$$"; }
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
    # Decks at niceness 0 lead to the lane decks. While one of them waits, no niced deck takes memory,
    # or the niced benches' decks, each small enough to fit as memory comes free, hold a lane deck back
    # for half an hour.
    [ "$niceness" -eq 0 ] && echo "$size" > "$pool/wait.$$"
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
            ahead=0
            for waiter in "$pool"/wait.*; do
                [ -e "$waiter" ] || continue
                if kill -0 "${waiter##*.}" 2>/dev/null; then
                    ahead=1
                else
                    rm -f "$waiter"
                fi
            done
            if [ $((used + size)) -le "$pool_mb" ] && { [ "$niceness" -eq 0 ] || [ "$ahead" -eq 0 ]; }; then
                echo "$size" > "$pool/held.$$"
                rm -f "$pool/wait.$$"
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
