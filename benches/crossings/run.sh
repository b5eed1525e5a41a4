#!/usr/bin/env bash
# Each block's shortest bench once at the crossings of the supply and temperature ranges, and at
# the two corners that set passives against transistors. Outside CI: make crossings.
set -u
out=build/crossings
mkdir -p "$out"
benches=${BENCHES:-"settling stability startup operating_point capacitor_ratio comparator_offset adder_weights conversion"}

jobs=()
for bench in $benches; do
    jobs+=("signoff/adder_modulator.toml $bench ss_cold temp=85 ss_1v62_85c")
    jobs+=("signoff/adder_modulator.toml $bench ff_hot vdd=1.62 ff_1v62_85c")
    jobs+=("benches/crossings/passives.toml $bench ss_passives_low - ss_passives_low")
    jobs+=("benches/crossings/passives.toml $bench ff_passives_high - ff_passives_high")
done
# the quantizer's conversion also at typical process and the low supply (issue's timing part)
case " $benches " in *" conversion "*) jobs+=("signoff/adder_modulator.toml conversion tt vdd=1.62 tt_1v62");; esac

run() {
    set -- $1
    local at=()
    [ "$4" != "-" ] && at=(--at "$4")
    signoff sim "$1" "$2" --corner "$3" "${at[@]}" --samples 0 --out "$out/$2_$5" > "$out/$2_$5.log" 2>&1
    echo "$2 $5: exit $?"
}
export -f run
export out
printf '%s\n' "${jobs[@]}" | xargs -P "${JOBS:-4}" -I{} bash -c 'run "{}"'
