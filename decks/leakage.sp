let supply_power = -{{VDD}} * (i(vvpwr) + i(vvpb))
echo "@ {{ID}} leakage $&supply_power"
option gmin={{GMIN_DEFAULT}}
destroy all
