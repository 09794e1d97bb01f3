#!/bin/sh
set -u

case "${1:-}" in
    bench)
        top=sequencer_bench
        result=failures
        sources="rtl/tubscf_seq.sv model/tubscf_model.sv benches/sequencer_bench.sv"
        ;;
    reset)
        top=sequencer_reset
        result=unknown_outputs
        sources="rtl/tubscf_seq.sv benches/sequencer_reset.sv"
        ;;
    *)
        echo "usage: sh benches/sequencer.sh bench|reset" >&2
        exit 2
        ;;
esac

if [ -z "${SIGNOFF_DIR:-}" ]; then
    echo "SIGNOFF_DIR is not set" >&2
    exit 2
fi

# COMPILE
iverilog -g2012 -s "$top" -o "$SIGNOFF_DIR/$top.vvp" $sources || exit 1

# RUN
# A time-out or a fatal error in the bench makes vvp exit non-zero. A run that lacks its result line
# also stopped early, so it fails too.
cd "$SIGNOFF_DIR" || exit 1
vvp -n "$top.vvp" > "$top.log" 2>&1
status=$?
cat "$top.log"
if [ "$status" -ne 0 ]; then
    echo "vvp exited with $status" >&2
    exit 1
fi
if ! grep -q "^$result = [0-9]" "$top.log"; then
    echo "$top ended without its $result line" >&2
    exit 1
fi
