#!/bin/sh
# Read the control logic with read_slang, check it and fail on any latch
set -e
cd "$(dirname "$0")"
log=${1:-../build/rtl/check.log}
mkdir -p "$(dirname "$log")"

# parse, elaborate and check the processes, then synthesise and check again
echo "-- reading crebs_ctrl with read_slang, log in $log"
yosys -q -l "$log" -p "
read_slang -F crebs_ctrl.f --top crebs_ctrl
hierarchy -check -top crebs_ctrl
proc
check -assert
select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$sr
synth -flatten -top crebs_ctrl
check -assert
select -assert-none t:\$_DLATCH_* t:\$_DLATCHSR_* t:\$_SR_*
tee -q -o ${log%.log}.stat stat
"
echo "-- no latch, no check warning"
