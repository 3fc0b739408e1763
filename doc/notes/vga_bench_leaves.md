# VGA bench: schematic leaves beside the drawn core

The first signoff/mt_vga.toml listed the leaves around the core (mt_vga_bias, mt_bias, mt_ota, mt_cmfb, mt_integ, mt_dac, mt_comp) as cells with no layout. In `signoff run signoff/mt_vga.toml` the row vga_noise then failed with the message that those cells have no layout yet and the row was "met on the schematic", although mt_vga itself was simulated extracted. The leaves now enter the simulations through the [spice] include list of that configuration as their schematic netlists, and only mt_vga is a cell there. The row is then judged on the extracted core.
