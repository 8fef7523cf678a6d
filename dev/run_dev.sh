#!/bin/sh
# usage: run_dev.sh DECK CORNER RUNDIR [NAME=VALUE ...]
# CORNER is tt, ss or ff, or a crossing: ss_cold (slow at -40 C) or ff_hot (fast at 105 C and 0.665 V)
set -e
deck=$(readlink -f "$1")
corner=$2
rundir=$3
shift 3
here=$(dirname "$deck")
name=$(basename "$deck" .sp)

case $corner in
  tt) model=TT; temp=25; vdd=0.7; scale=1 ;;
  ss) model=SS; temp=105; vdd=0.665; scale=1.2 ;;
  ff) model=FF; temp=-40; vdd=0.735; scale=0.8 ;;
  ss_cold) model=SS; temp=-40; vdd=0.665; scale=1.2 ;;
  ff_hot) model=FF; temp=105; vdd=0.665; scale=0.8 ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac

# the kit comes from PDK_ROOT; decks include their model file by name through sourcepath
: "${PDK_ROOT:?PDK_ROOT is not set}"
mkdir -p "$rundir"
cat > "$rundir/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
set norefvalue
osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
setcs sourcepath = ( \$sourcepath $PDK_ROOT/asap7/models/ngspice )
INIT
sed -e "s#7nm_TT.pm#7nm_$model.pm#" \
    -e "s#^.temp 25#.temp $temp#" \
    -e "s#^.param vdd=0.7 cwire=0.15f cap_scale=1 res_scale=1#.param vdd=$vdd cwire=0.15f cap_scale=$scale res_scale=$scale#" \
    -e "s#^.include \.\./#.include $here/../#" \
    "$deck" > "$rundir/${name}_$corner.sp"

# overrides of the deck's own parameters
for setting in "$@"; do
  key=${setting%%=*}
  sed -i -e "/^\.param /s#\([ ]\)$key=[^ ]*#\1$setting#" "$rundir/${name}_$corner.sp"
done
cd "$rundir"
ngspice -b "${name}_$corner.sp" > "${name}_$corner.log" 2>&1
grep -E "^RESULT" "${name}_$corner.log" || true
if grep -qE "Error|error:|meas.* failed|aborted|Timestep too small|no simulations run|interrupted" "${name}_$corner.log"; then
  echo "run failed, see $rundir/${name}_$corner.log" >&2
  exit 1
fi
