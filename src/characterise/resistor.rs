// rppd and rsil sweeps
use super::{Family, Job, Run, DECK_END};
use crate::error::{Error, Result};
use crate::tables::Table;

pub struct Resistor {
    pub device: &'static str,
}

const SECTIONS: &[&str] = &["res_typ", "res_bcs", "res_wcs"];

impl Resistor {
    pub const RPPD: Resistor = Resistor { device: "rppd" };
    pub const RSIL: Resistor = Resistor { device: "rsil" };
}

impl Family for Resistor {
    fn device(&self) -> &'static str {
        self.device
    }

    fn library(&self) -> &'static str {
        "cornerRES.lib"
    }

    fn sections(&self) -> &'static [&'static str] {
        SECTIONS
    }

    fn deck(&self, job: &Job) -> String {
        job.deck_header() + ".control\nset num_threads=1\n" + DECK_END
    }

    fn table(&self, job: &Job, _run: &Run) -> Result<Table> {
        Err(Error::Characterise(format!(
            "{}: the resistor table is not written yet",
            job.name()
        )))
    }
}
