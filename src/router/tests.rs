//! Router unit tests on hand-made grids.

use super::*;

const LAT: Lattice = Lattice {
    x0: 0,
    px: 480,
    y0: 0,
    py: 370,
};

fn grid(nx: i64, ny: i64, shapes: Vec<Shape>) -> Grid {
    Grid::new(
        Tech::sky130(),
        LAT,
        Rect::new(0, 0, (nx - 1) * 480, (ny - 1) * 370),
        shapes,
    )
}

fn obs(layer: usize, r: Rect) -> Shape {
    Shape {
        layer,
        rect: r,
        net: None,
    }
}

/// Whole-area OBS on a layer (takes the layer out of the graph).
fn kill(layer: usize) -> Shape {
    obs(layer, Rect::new(-1000, -1000, 10000, 10000))
}

#[test]
fn straight_path_on_the_preferred_direction() {
    let g = grid(5, 5, vec![]);
    let (s, t) = (g.id(1, 0, 0), g.id(1, 4, 0));
    let r = route(
        &g,
        1,
        &[s],
        &|n| n == t,
        &Costs::default(),
        &vec![None; g.len()],
    )
    .unwrap();
    assert_eq!(r.cost, 4);
    assert_eq!(r.path.len(), 5);
}

#[test]
fn via_cost_decides_between_wrong_way_and_layer_change() {
    let g = grid(5, 5, vec![kill(0)]);
    let (s, t) = (g.id(1, 0, 0), g.id(1, 0, 4));
    let used = vec![None; g.len()];
    // met1 is horizontal: 4 wrong-way steps cost 16; up to met2 and back costs 4 + 2 vias.
    let cheap = route(
        &g,
        1,
        &[s],
        &|n| n == t,
        &Costs {
            step: 1,
            wrong_way: 4,
            via: 2,
        },
        &used,
    )
    .unwrap();
    assert_eq!(cheap.cost, 8);
    assert!(
        cheap.path.iter().any(|&n| g.at(n).0 == 2),
        "should use met2"
    );
    let dear = route(
        &g,
        1,
        &[s],
        &|n| n == t,
        &Costs {
            step: 1,
            wrong_way: 4,
            via: 10,
        },
        &used,
    )
    .unwrap();
    assert_eq!(dear.cost, 16);
    assert!(
        dear.path.iter().all(|&n| g.at(n).0 == 1),
        "should stay on met1"
    );
    // Without any via cost the layer change is free.
    let free = route(
        &g,
        1,
        &[s],
        &|n| n == t,
        &Costs {
            step: 1,
            wrong_way: 4,
            via: 0,
        },
        &used,
    )
    .unwrap();
    assert_eq!(free.cost, 4);
}

#[test]
fn blocked_pin_does_not_route() {
    // An OBS of another owner over the source on every layer.
    let g = grid(
        5,
        5,
        vec![
            obs(0, Rect::new(-100, -100, 100, 100)),
            obs(1, Rect::new(-100, -100, 100, 100)),
            obs(2, Rect::new(-100, -100, 100, 100)),
        ],
    );
    let t = g.id(1, 4, 4);
    assert!(route(
        &g,
        1,
        &[g.id(0, 0, 0)],
        &|n| n == t,
        &Costs::default(),
        &vec![None; g.len()]
    )
    .is_none());
    // Its own shape does not block it.
    let g = grid(
        5,
        5,
        vec![Shape {
            layer: 0,
            rect: Rect::new(-100, -100, 100, 100),
            net: Some(1),
        }],
    );
    assert!(route(
        &g,
        1,
        &[g.id(0, 0, 0)],
        &|n| n == t,
        &Costs::default(),
        &vec![None; g.len()]
    )
    .is_some());
}

#[test]
fn spacing_halo_blocks_the_neighbouring_node() {
    // A met1 shape 0.10 um below track y=0.37: a 0.14 wire there is 0.03 away (< 0.14).
    let g = grid(
        3,
        3,
        vec![Shape {
            layer: 1,
            rect: Rect::new(0, 200, 960, 230),
            net: Some(7),
        }],
    );
    assert_eq!(g.node[g.id(1, 1, 1)], Blk::Net(7));
    assert!(!g.node[g.id(1, 1, 1)].ok_for(1));
    assert_eq!(g.node[g.id(1, 1, 2)], Blk::Free);
}

/// met1 only, 5 x 3. A: (0,1) -> (4,1); B: (2,0) -> (2,1). A's cheapest
/// path (row 1) takes B's only target; A's detour (row 2) leaves it.
#[test]
fn two_nets_routable_only_in_one_order() {
    let g = grid(5, 3, vec![kill(0), kill(2)]);
    let ta = |n: NodeId| n == g.id(1, 4, 1);
    let tb = |n: NodeId| n == g.id(1, 2, 1);
    let reqs = [
        NetReq {
            net: 1,
            name: "A".into(),
            sources: vec![g.id(1, 0, 1)],
            is_target: &ta,
        },
        NetReq {
            net: 2,
            name: "B".into(),
            sources: vec![g.id(1, 2, 0)],
            is_target: &tb,
        },
    ];
    let natural = try_order(&g, &reqs, &[0, 1], &Costs::default());
    assert_eq!(natural.failed, Some(1), "A first must starve B");
    let all = route_all(&g, &reqs, &Costs::default());
    assert_eq!(all.failed, None);
    assert_eq!(all.order, vec![1, 0]);
    assert_eq!(all.routes[0].as_ref().unwrap().cost, 12);
    // No shared node.
    let a = &all.routes[0].as_ref().unwrap().path;
    assert!(all.routes[1]
        .as_ref()
        .unwrap()
        .path
        .iter()
        .all(|n| !a.contains(n)));
}

#[test]
fn impossible_pair_is_reported_honestly() {
    // 5 x 2, met1 only: B's source (2,0) and target (2,1) cut row 1 and row 0.
    let g = grid(5, 2, vec![kill(0), kill(2)]);
    let ta = |n: NodeId| n == g.id(1, 4, 1);
    let tb = |n: NodeId| n == g.id(1, 2, 1);
    let reqs = [
        NetReq {
            net: 1,
            name: "A".into(),
            sources: vec![g.id(1, 0, 1)],
            is_target: &ta,
        },
        NetReq {
            net: 2,
            name: "B".into(),
            sources: vec![g.id(1, 2, 0)],
            is_target: &tb,
        },
    ];
    let all = route_all(&g, &reqs, &Costs::default());
    assert!(all.failed.is_some());
    assert_eq!(all.orders_tried, 2);
    assert_eq!(all.routes.iter().filter(|r| r.is_some()).count(), 1);
}

#[test]
fn tech_from_the_hs_tech_lef() {
    // A missing input fails the test (never a silent pass): `make setup` checks FLOW_HOME.
    let f = std::env::var("FLOW_HOME")
        .expect("FLOW_HOME unset: run through `make cargo-test`, which exports it");
    let p = std::path::PathBuf::from(f).join("platforms/sky130hs/lef/sky130_fd_sc_hs.tlef");
    assert!(
        p.is_file(),
        "{} missing: install OpenROAD-flow-scripts (make setup)",
        p.display()
    );
    let (t, missing) = Tech::from_tlef(&crate::lef::tech::read(&p).unwrap());
    assert!(missing.is_empty(), "{missing:?}");
    assert_eq!(t, Tech::sky130());
    // mcon pad on met1 (horizontal): 0.29 along x, 0.23 along y.
    assert_eq!(t.pad(0, 1), (145, 115));
}
