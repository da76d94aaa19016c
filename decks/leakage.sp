let supply_power = -{{VDD}} * (i(vvpwr) + i(vvpb))
echo "@ {{ID}} leakage{{SIDE}} $&supply_power"
option gmin={{GMIN_DEFAULT}} abstol={{ABSTOL_DEFAULT}}
destroy all
