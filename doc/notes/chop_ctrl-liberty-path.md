# Liberty path in the yosys script

Yosys does not expand environment variables in a `.ys` script, so `$PDK_ROOT` in a `read_liberty` path was taken literally and the read failed. The script now starts with a shell line (`!`) that creates build/chop_ctrl/ and links the kit's typical liberty there as stdcell_typ.lib. Every later command reads the link. Nothing from the kit is copied into the repository.
