# Global-route layer capacities of the logic dies

# Take half of M2 and 40% of M3 from the global router, so that longer wires climb to M4
# and M5 and the lower layers keep room to reach the cells' pins
set_global_routing_layer_adjustment M2 0.50
set_global_routing_layer_adjustment M3 0.40
set_global_routing_layer_adjustment M4-$::env(MAX_ROUTING_LAYER) 0.25

# Clock and signal layers
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
