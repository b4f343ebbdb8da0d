# beryl_logic's global-routing set-up (FASTROUTE_TCL of flow/config.mk): signals on Metal2 to Metal5,
# each layer's capacity lowered by 0.3 (the platform's own script takes 0.05; the signoff help's
# closing page, ihp-sg13g2 traps: with the cells' tracks and 0.3, routing took a third of the time).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
