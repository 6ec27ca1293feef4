kind = "analog"

[[bench]]
name = "vm"
deck = "benches/vm.sp"
