#!/bin/sh
# The convert walk under one of three listed mismatch draws: samples 1, 2 and 3 take seeds 7062,
# 7131 and 7194. ngspice keeps the first seed option of a deck, so the pinned one goes ahead of the
# header, whose own seed is the sample's.
set -eu

set -- 7062 7131 7194
case "${SIGNOFF_SEED:-}" in
    1|2|3) shift $((SIGNOFF_SEED - 1)) ;;
    *) echo "pinned.sh: sample '${SIGNOFF_SEED:-}' is not 1, 2 or 3" >&2; exit 1 ;;
esac
seed=$1
root=$PWD

cd "$SIGNOFF_DIR"
{
    echo "* convert walk under the mismatch draw of seed $seed"
    echo ".option seed=$seed"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    sed 1d "$root/benches/convert.sp"
} > pinned.sp
ngspice -b pinned.sp > pinned.log 2>&1 || { tail -20 pinned.log >&2; exit 1; }

# The walk's figures, with the seed beside them
grep -E '^(failures|selected_low_v|unselected_high_v) = ' pinned.log
grep -E '^miss: ' pinned.log >&2 || true
echo "seed = $seed"
