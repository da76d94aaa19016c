* {{ID}}
{{DRIVE}}
option gmin={{GMIN}}
op
{{LEVELS}}
