* {{ID}}
delete all
save {{SAVE}} i(vvpwr) i(vvpb)
{{DRIVE}}
option gmin={{GMIN}} abstol={{ABSTOL}}
op
{{LEVELS}}
