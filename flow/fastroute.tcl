source $::env(PLATFORM_DIR)/fastroute.tcl

# capacity held back on every layer
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
