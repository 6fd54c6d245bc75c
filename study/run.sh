#!/bin/sh
# Every run of the channel-select noise study, each into its own folder under $OUT.
# At most 3 ngspice runs at a time; about an hour in all.
set -e
cd "$(dirname "$0")/.."
OUT=${OUT:-build/study}
JOBS=${JOBS:-3}
NOISE=typical,slow_cold,fast_hot,tt_85c,ss_85c_075_wcs,ff_85c_075_wcs,ff_85c_075
CORNERS=typical,slow_cold,fast_hot
HOT=tt_85c,ss_85c_075_wcs

run() {
    name=$1
    shift
    echo "== $name: signoff sim study/study.toml $*"
    signoff sim study/study.toml "$@" --out "$OUT/$name" -j "$JOBS" > "$OUT/$name.log" 2>&1 || echo "$name failed"
    grep -v "^Not a sign-off" "$OUT/$name.log"
}

mkdir -p "$OUT"

# first OTA's dc gain under today's loads
run a0 study_ota_open_loop --corner fast_hot,ff_85c_075,typical,slow_cold

# chain: Rauch, Q = 1, on the ota cell, four impedances
run rauch chain --corner $NOISE --at rs=100e3,200e3,300e3,430e3

# chain: the earlier plan's network (R3s = R/3, C1s 7.6 pF, C2s 0.9 pF)
run baseline chain --corner $NOISE --at rs=430e3 --at ks=0.33333 --at q=1.007 --at f0=245e3

# chain: Rauch, Q = 1, on the quarter-area OTA (its schematic), then with its CMFB at 14 times the area
run quarter chain --corner $NOISE --at quarter=1 --at rs=100e3,150e3,200e3
run quarter_cm chain --corner typical,ss_85c_075_wcs --at quarter=2 --at rs=100e3

# chain: a stage with a gain of 2
run gain2 chain --corner $HOT,fast_hot --at kg=2 --at rs=100e3

# chain: the quarter-area OTA's stage with f0 at 265 and 280 kHz
run quarter_f0 chain --corner typical,fast_hot,tt_85c,ss_85c_075_wcs,ff_85c_075_wcs --at quarter=1 --at rs=100e3 --at f0=265e3,280e3

# every leaf on its schematic, the ota cell's stage at 100 kohm, against the extracted runs above
run rauch_schematic chain --corner typical,ss_85c_075_wcs --schematic --at rs=100e3

# noise gain of every candidate
run ng noise_gain --corner typical,ss_85c_075_wcs --at quarter=0,1 --at rs=100e3,200e3,300e3,430e3
run ng_baseline noise_gain --corner typical,ss_85c_075_wcs --at rs=430e3 --at ks=0.33333 --at q=1.007 --at f0=245e3

# noise sources of the chain, by block
run breakdown breakdown --corner ss_85c_075_wcs --at quarter=0,1 --at rs=100e3
for log in "$OUT"/breakdown/spec/breakdown/*/run.log; do
    echo "$log"
    python3 study/breakdown.py "$log"
done

# phase margins and output common mode of the stage's loops
run loop stage_loop --corner $CORNERS --at quarter=0,1 --at rs=100e3,200e3
run loop_cm stage_loop --corner typical,slow_cold --at quarter=2 --at rs=100e3

# the stage's own offset on mismatch samples
run offset chain --corner typical,slow_cold --at quarter=0,1,2 --at rs=100e3 --samples 5 --seed 17
