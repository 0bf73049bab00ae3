# Operating-point deck lost its devices after extraction

Once the amplifier and discriminator were simulated from their extracted layouts, the dcop deck stopped with "no such device or model name m.xch.xamp.xmcn" at every corner. It named each device that must be saturated, and extraction renumbers devices and splits them into fingers.

Fix: the deck prints every device's V_DS, V_DSsat and current with `show all` at each operating point, and its post script takes the margin of every channel MOS that carries more than 1 nA with more than 50 mV across it. Closed and open switches, series stacks and the pseudo-resistor fall outside by that rule. The worst margin is 53.4 mV at ss_cold, in XPC0, the last PMOS unit of the coupling bias replica (dcop bench of the README's whole run).
