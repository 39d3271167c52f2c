#!/bin/sh
# ------------------------------------------------------------------------------
# make_cases.sh    regenerates the ngspice raw file cases
# ------------------------------------------------------------------------------
set -e
cd "$(dirname "$0")"

rm -f divider_binary.rawfile divider_ascii.rawfile attenuator_sp.rawfile
ngspice -b divider.cir > /dev/null
ngspice -b attenuator.cir > /dev/null
