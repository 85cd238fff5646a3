mod scratch;

use hungflop::config::Config;
use hungflop::kit::Kit;
use scratch::Scratch;

/// Reads the search from the cache of the user's last `hungflop run --sample ci`, in a copy of
/// the project, where its plain decks run.
#[test]
fn tau_of_dfxtp_1_agrees_with_a_plain_deck() {
    let project = Scratch::of_run();
    let root = &project.root;
    let config = Config::load(root).unwrap();
    let cell = config.cells.iter().find(|c| c.name == "sky130_fd_sc_hd__dfxtp_1").unwrap();
    let corner = config.corner(Kit::Sky130, "nominal").unwrap();
    let second = hungflop::prove::second_simulation(root, cell, corner).unwrap();
    println!(
        "distances {:.3e} and {:.3e} s, r {:.3} and {:.3} ps: tau {:.4} ps; method one {:.4} ps",
        second.distances.0,
        second.distances.1,
        second.resolution.0 * 1e12,
        second.resolution.1 * 1e12,
        second.tau * 1e12,
        second.method_one * 1e12
    );
    let error = (second.tau - second.method_one).abs() / second.method_one;
    assert!(error < 0.05, "tau from the plain deck is {:.2} percent off method one", error * 100.0);
}
