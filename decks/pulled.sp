* {{ID}} pulled
{{PULL}}
option gmin={{GMIN}} abstol={{ABSTOL}}
op
{{LEVELS}}
