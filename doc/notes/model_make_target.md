# make model and the model folder

The first `make model` printed "Nothing to be done for 'model'" with no compiled model in build/. The target has the same name as the folder model/, which holds the Verilog-A source, so make took the existing folder as the target and found it up to date. The target is now declared phony and depends on build/mt_channel.osdi.
