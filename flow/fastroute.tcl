# Brovane encoder global routing

# Hold back 30% of each routing layer
# The platform's 5% lets global routing crowd the tracks that the detailed router needs.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
