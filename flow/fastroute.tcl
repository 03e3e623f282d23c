# met1 is kept for pin access, because with the stock 0.2 on every layer the first detailed routing pass left
# over 3,000 violations, most of them shorts on met1
set_global_routing_layer_adjustment met1 0.9
set_global_routing_layer_adjustment met2-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
