/// A two-dimensional NLDM table in SI units (seconds, farads); `values[i][j]` belongs to
/// `index_1[i]` and `index_2[j]`. A one-dimensional table has an empty `index_2` and one value
/// a row.
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

/// Which quantity an index holds, for the template's variable names.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Variable {
    InputTransition,
    OutputLoad,
    RelatedPinTransition,
    ConstrainedPinTransition,
}

impl Variable {
    pub fn liberty_name(self) -> &'static str {
        match self {
            Variable::InputTransition => "input_net_transition",
            Variable::OutputLoad => "total_output_net_capacitance",
            Variable::RelatedPinTransition => "related_pin_transition",
            Variable::ConstrainedPinTransition => "constrained_pin_transition",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum TimingType {
    Combinational,
    RisingEdge,
    FallingEdge,
    SetupRising,
    HoldRising,
    SetupFalling,
    HoldFalling,
    Clear,
    Preset,
    RecoveryRising,
    RemovalRising,
}

impl TimingType {
    pub fn liberty_name(self) -> &'static str {
        match self {
            TimingType::Combinational => "combinational",
            TimingType::RisingEdge => "rising_edge",
            TimingType::FallingEdge => "falling_edge",
            TimingType::SetupRising => "setup_rising",
            TimingType::HoldRising => "hold_rising",
            TimingType::SetupFalling => "setup_falling",
            TimingType::HoldFalling => "hold_falling",
            TimingType::Clear => "clear",
            TimingType::Preset => "preset",
            TimingType::RecoveryRising => "recovery_rising",
            TimingType::RemovalRising => "removal_rising",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

impl Sense {
    pub fn liberty_name(self) -> &'static str {
        match self {
            Sense::PositiveUnate => "positive_unate",
            Sense::NegativeUnate => "negative_unate",
            Sense::NonUnate => "non_unate",
        }
    }
}

/// One `timing ()` group of an output or a constrained input.
#[derive(Clone, Debug, PartialEq)]
pub struct Arc {
    pub related_pin: String,
    pub timing_type: TimingType,
    pub sense: Sense,
    /// Delay arcs: output rising and falling delay, and output transitions; index_1 the related
    /// pin's transition, index_2 the output load.
    pub cell_rise: Option<Table>,
    pub cell_fall: Option<Table>,
    pub rise_transition: Option<Table>,
    pub fall_transition: Option<Table>,
    /// Constraint arcs: data rising and data falling; index_1 the constrained (data) pin's
    /// transition, index_2 the related (clock) pin's transition.
    pub rise_constraint: Option<Table>,
    pub fall_constraint: Option<Table>,
}

impl Arc {
    pub fn new(related_pin: &str, timing_type: TimingType, sense: Sense) -> Arc {
        Arc {
            related_pin: related_pin.to_string(),
            timing_type,
            sense,
            cell_rise: None,
            cell_fall: None,
            rise_transition: None,
            fall_transition: None,
            rise_constraint: None,
            fall_constraint: None,
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    /// Input capacitance, farads (inputs only).
    pub capacitance: Option<f64>,
    pub clock: bool,
    /// Output function, e.g. "IQ" or "!A".
    pub function: Option<String>,
    pub arcs: Vec<Arc>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct PgPin {
    pub name: String,
    /// primary_power, primary_ground, nwell or pwell.
    pub pg_type: String,
    pub voltage_name: String,
}

/// `ff` or `latch` group.
#[derive(Clone, Debug, PartialEq)]
pub enum Sequential {
    /// `variables` names the state and its inverse as the kit's own Liberty does for the cell.
    Ff { clocked_on: String, next_state: String, clear: Option<String>, preset: Option<String>, variables: [String; 2] },
    /// `variables` names the state and its inverse as the kit's own Liberty does for the cell.
    Latch { enable: String, data_in: String, clear: Option<String>, preset: Option<String>, variables: [String; 2] },
}

/// Metastability constants of one cell, seconds, and the method that gave them.
#[derive(Clone, Debug, PartialEq)]
pub struct Metastability {
    pub tau: f64,
    pub window: f64,
    pub method: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Cell {
    pub name: String,
    /// Square microns, from the kit's LEF.
    pub area: f64,
    pub pg_pins: Vec<PgPin>,
    pub sequential: Option<Sequential>,
    pub pins: Vec<Pin>,
    pub metastability: Option<Metastability>,
}

/// Header attributes taken over from the kit's shipped Liberty, in their own text.
#[derive(Clone, Debug, PartialEq, Default)]
pub struct Header {
    /// Simple attributes, in file order: (name, value as written, quotes included).
    pub attributes: Vec<(String, String)>,
    /// `voltage_map (NAME, value)` entries.
    pub voltage_maps: Vec<(String, f64)>,
    /// `capacitive_load_unit (1.0, pf)`: (value, unit word).
    pub capacitive_load_unit: Option<(f64, String)>,
    /// `operating_conditions` group written as it is, if the kit's has one.
    pub operating_conditions: Option<String>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Library {
    pub name: String,
    pub header: Header,
    pub cells: Vec<Cell>,
    /// Comment lines written at the very top (the generator line first).
    pub comments: Vec<String>,
}
