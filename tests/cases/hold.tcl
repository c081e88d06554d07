# hold topology, one MIM capacitor
ports {A B}
devices {
    c1 {kind mim c0 A c1 B}
}
lengths {}
