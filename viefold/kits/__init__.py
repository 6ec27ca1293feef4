"""One module for each kit, each defining KIT."""
