#!/bin/sh
# stands in for `signoff sim CONFIG BENCH --corner NAMES`, printing the case of the bench;
# FAKE_SIGNOFF_CASE picks a variant of decap_8's case and FAKE_SIGNOFF_EXIT the exit status
case=sim_$3
if [ "$3" = decap_8 ] && [ -n "${FAKE_SIGNOFF_CASE:-}" ]; then
  case=${case}_$FAKE_SIGNOFF_CASE
fi
cat "$(dirname "$0")/$case.txt" || exit 2
exit "${FAKE_SIGNOFF_EXIT:-0}"
