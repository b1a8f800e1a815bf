// sg13_lv and sg13_hv MOS sweeps
use super::{Family, Job, Run, DECK_END};
use crate::error::{Error, Result};
use crate::tables::Table;

pub struct Mos {
    pub device: &'static str,
    pub library: &'static str,
}

const SECTIONS: &[&str] = &["mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"];

impl Mos {
    pub const LV_NMOS: Mos = Mos {
        device: "sg13_lv_nmos",
        library: "cornerMOSlv.lib",
    };
    pub const LV_PMOS: Mos = Mos {
        device: "sg13_lv_pmos",
        library: "cornerMOSlv.lib",
    };
    pub const HV_NMOS: Mos = Mos {
        device: "sg13_hv_nmos",
        library: "cornerMOShv.lib",
    };
    pub const HV_PMOS: Mos = Mos {
        device: "sg13_hv_pmos",
        library: "cornerMOShv.lib",
    };
}

impl Family for Mos {
    fn device(&self) -> &'static str {
        self.device
    }

    fn library(&self) -> &'static str {
        self.library
    }

    fn sections(&self) -> &'static [&'static str] {
        SECTIONS
    }

    fn deck(&self, job: &Job) -> String {
        job.deck_header() + ".control\nset num_threads=1\n" + DECK_END
    }

    fn table(&self, job: &Job, _run: &Run) -> Result<Table> {
        Err(Error::Characterise(format!(
            "{}: the MOS table is not written yet",
            job.name()
        )))
    }
}
