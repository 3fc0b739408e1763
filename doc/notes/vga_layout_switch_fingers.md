# VGA layout: gain switch fingers

The first layout drew each gain switch (Ms1-Ms4, L=0.15) with two fingers. The match in `signoff extract signoff/mt_vga.toml mt_vga` failed with the gsel ports on switch sources and drains and one gate of each switch on an unnamed net. At L=0.15 the kit's generator has no room for two gate contacts side by side, so it puts the second finger's contact at the top even when only bottom contacts are asked for, and it widens the finger pitch to 0.48 um. The gate bar of the script then touched a drain stripe and missed one finger. The switches are now drawn with one finger each, which gives one bottom contact and a source and drain stripe at a known pitch, and the match passes.
