#!/usr/bin/env bash
# step.sh NAME CMD... -- run one step of the flow for the Makefile. make turns any failure into
# its own exit 2; this says the step's own code and what it means first:
#     make: step NAME exited CODE (MEANING)
# CODE: 1 miss (the gate's verdict), 2 bad input, 3 nokit, 4 not judged; any other code is a
# crash (not judged). Exits with CMD's code.
name=$1
shift
"$@"
rc=$?
if [ "$rc" -ne 0 ]; then
    case $rc in
        1) w=miss ;;
        2) w='bad input' ;;
        3) w=nokit ;;
        4) w='not judged' ;;
        *) w='not judged: crashed' ;;
    esac
    echo "make: step $name exited $rc ($w)" >&2
fi
exit "$rc"
