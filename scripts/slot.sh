#!/bin/sh
# usage: scripts/slot.sh CLASS COMMAND [ARGUMENT ...]
#
# Runs COMMAND once one of the machine's simulation slots is free, one slot a core, and returns
# its exit status. The benches run every ngspice deck through it, so that a signoff run with many
# workers does not put more decks on the machine than it has cores: each converter or bank deck
# holds about 0.7 to 0.9 GB, 30 of them side by side filled this machine's 24 GB and the kernel
# killed some, and 16 to 30 copies of a bank deck took 1.15 times the CPU of 8. For the tests,
# ANTOVA_SLOTS sets another count and ANTOVA_SLOT_DIR another folder for the slots.
#
# CLASS orders the waiting decks: a deck waits while a live deck of a lower class waits, and a
# deck of a class above 0 first waits 3 s, so that the decks of class 0 that start beside it at
# the beginning of a signoff run have registered. The benches give 0 to the block decks and the
# bank's aggressor runs, which other runs wait for, and 2 to the long converter and victim runs.
#
# A slot is a lock file in build/slots held with flock for the life of the command, so that a
# slot is free again the moment its holder ends, however it ends.

set -u
class=$1
shift
dir=${ANTOVA_SLOT_DIR:-$(cd "$(dirname "$0")/.." && pwd)/build/slots}
mkdir -p "$dir"
# signoff sets OMP_NUM_THREADS=1 for its runs, which nproc would take for the number of cores
slots=${ANTOVA_SLOTS:-$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)}
waiting=$dir/wait.$class.$$
: > "$waiting"
trap 'rm -f "$waiting"' EXIT
trap 'exit 143' TERM INT HUP
if [ "$class" -gt 0 ]; then
    sleep 3
fi

while :; do
    ahead=0
    for other in "$dir"/wait.*; do
        [ -e "$other" ] || continue
        name=${other#"$dir"/wait.}
        other_class=${name%%.*}
        other_pid=${name#*.}
        # a waiter killed outright leaves its file; its number may since belong to another process
        if [ "$other_class" -lt "$class" ] && grep -qs slot.sh "/proc/$other_pid/cmdline"; then
            ahead=1
            break
        fi
    done
    if [ $ahead -eq 0 ]; then
        k=0
        while [ $k -lt "$slots" ]; do
            # exit status 75 only when the slot is held: then try the next one
            flock -n -E 75 "$dir/slot.$k" sh -c 'rm -f "$0"; exec "$@"' "$waiting" "$@"
            status=$?
            if [ $status -ne 75 ]; then
                exit $status
            fi
            k=$((k + 1))
        done
    fi
    sleep 1
done
