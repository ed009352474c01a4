# Pohvim decoder global routing

# Move wires off Metal2 and Metal3, where they crowd the cell pins and slow the
# detailed router, onto the nearly empty Metal4 and Metal5
set_global_routing_layer_adjustment Metal2 0.6
set_global_routing_layer_adjustment Metal3 0.5
set_global_routing_layer_adjustment Metal4 0.1
set_global_routing_layer_adjustment Metal5 0.1
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
