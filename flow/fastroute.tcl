# Global routing layers

# Keep 30% of every layer free for the detailed router, and half of Metal2,
# which also carries the pin access and was crowded while Metal4 stayed
# nearly empty.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_global_routing_layer_adjustment Metal2 0.5
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
