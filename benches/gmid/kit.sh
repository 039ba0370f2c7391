# KIT
if [[ -z ${PDK_ROOT:-} ]]; then
    echo "gmid: PDK_ROOT is not set, so the kit's models cannot be found" >&2
    exit 1
fi
kit=$PDK_ROOT/ihp-sg13g2
models=$kit/libs.tech/ngspice/models/cornerMOSlv.lib
spiceinit=$kit/libs.tech/ngspice/.spiceinit
for file in "$models" "$spiceinit"; do
    [[ -f $file ]] || { echo "gmid: the kit's $file is missing" >&2; exit 1; }
done

# DEVICES
# POLARITY mirrors the gate, drain and body of the PMOS about its source at
# ground, so both decks take and print |VGS|, |VDS| and |VSB|.
device_name() {
    case $1 in
        nmos) echo sg13_lv_nmos ;;
        pmos) echo sg13_lv_pmos ;;
        *) echo "gmid: unknown device $1, not nmos or pmos" >&2; return 1 ;;
    esac
}

device_polarity() {
    case $1 in
        nmos) echo 1 ;;
        pmos) echo -1 ;;
    esac
}

check_corner() {
    case $1 in
        tt | ss | ff | sf | fs) ;;
        *) echo "gmid: unknown corner $1, not tt, ss, ff, sf or fs" >&2; return 1 ;;
    esac
}

# RUN FOLDER
# The kit's .spiceinit loads the PSP OSDI files through $PDK_ROOT/$PDK, so PDK
# is set here whatever another kit left in the environment.
prepare() {
    local folder=$1
    rm -rf "$folder"
    mkdir -p "$folder"
    cp "$spiceinit" "$folder/.spiceinit"
}

simulate() {
    local folder=$1
    (cd "$folder" && PDK=ihp-sg13g2 ngspice -b deck.cir > ngspice.out 2>&1)
}

# One line naming the run, or nothing when the run is clean
fault() {
    local folder=$1 status=$2
    if [[ $status != 0 ]]; then
        echo "ngspice exited with $status on $folder/deck.cir"
    elif grep -q -i "error" "$folder/ngspice.out"; then
        echo "$folder/ngspice.out holds an error: $(grep -i -m1 error "$folder/ngspice.out")"
    fi
}
