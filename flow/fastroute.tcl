# tisel_ctrl global routing

set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

# Leave most of Metal2 to the pin vias, so that the vertical runs go to Metal4. At 0.3 the
# detailed router's first pass left 1,359 violations, nearly all Metal2 spacing and shorts.
set_global_routing_layer_adjustment Metal2 0.85

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
