# VGA layout: tap distance

The first layout that matched its schematic tied the substrate with a single p tap ring around the cell. Magic's full rules in `signoff run signoff/mt_vga.toml --only drc,lvs` then reported 198 errors of LU.2 (N diffusion more than 15 um from a p tap), all in the middle of the input array and the tail rows, which are about 80 um wide. Tap strips of p diffusion and local interconnect now cross the cell between the rows and join the ring at both ends, with the row gap raised from 1.2 to 2.4 um to hold them. The same run then passed with no error.
