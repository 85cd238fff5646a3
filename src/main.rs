fn main() {
    std::process::exit(hungflop::cli::main());
}
