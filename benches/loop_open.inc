* loop held open, the pump disarmed and vctrl set through 1 kohm
varm arm_source 0 0
rarm arm_source arm 50
vpreset preset_source 0 0
rpreset preset_source preset 50
vctl_source vctl_node 0 {vctl}
rctl vctl_node vctrl 1k
